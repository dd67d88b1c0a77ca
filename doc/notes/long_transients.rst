Two-tone and mode-change transients on the extracted core
=========================================================

The first two-tone bench in both modes ran four transients of 220 ns at 4 ps steps, and the first
mode-change bench one of 3.1 µs at 20 ps. On the schematic they took 2.5 and 1.5 minutes, but on the
extracted core at tt, with every other bench running beside them, the two-tone bench needed about
28 minutes and the mode change more than 21, which would have taken CI well past its time.

The tones are now 2.44 and 2.46 GHz, so every product of third order lies on a 10 MHz grid and a
record of 100 ns after 10 ns of settling holds whole periods of all of them, and the steps are 8 ps.
On the schematic at tt the 8 ps steps moved the intercepts by 0.016 dB and the slopes by 0.001 dB/dB
against 5 ps. The mode change now toggles lg at 0.1 and 1.3 µs and ends at 2.5 µs with 40 ps steps,
which still leaves 1.15 µs after each edge: the final amplitude is the mean from 0.9 to 1.15 µs, so
a settling slower than the 1 µs row would still show as a window outside the 0.5 dB band. On the
extracted core the two benches took about 12 and 11 minutes with seven other runs on the machine.
