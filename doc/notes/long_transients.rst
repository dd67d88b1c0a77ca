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

A later CI run of the whole project took 22.4 minutes, over its 20-minute aim, with the start-up
transients at the four corners and the mode change as the last runs to finish. Three changes bring
the sign-off's longest runs down without changing what they show:

- The mode change runs each edge of lg as a run of its own (lg_first = 0 for the rising edge, 1 for
  the falling one), 1.3 µs long with the same final window, so the two edges run side by side. At tt
  on the extracted core both gave 5.08 ns of settling, as the single run did.
- The start-up record ends at 16.5 µs instead of 25 µs. Sequence 3 turns off at 0.5 µs and on again
  at 6.5 µs, so it still stays off for 6 µs before its disabled current is read. At tt every start-up
  figure came out as before.
- The supply bench ends at 8 µs instead of 15 µs and averages the drain currents from 7 to 8 µs, more
  than 4 µs after the slowest copy has settled. At tt the spread came out as before, 0.618 %.

On a clean clone of the commit with these changes, CI passed in 17.3 minutes, with the spec group of
the LNA's sign-off in 11.6 minutes. The two edges of the mode change took 5.3 and 5.6 minutes side
by side, and the longest run was then the two-tone bench at 8.3 minutes.
