Stage two-ports in common mode
==============================

The first common-mode run of the stage two-ports gave stage 1 a negative Z22 (−4.7 kΩ at 0.1 GHz) and
K of −92, although the whole LNA was stable in the same run. The two-port was taken at the cuts of the
probed chain, but in common mode the stages are also joined through vdd. The current that the output
drive pushes into tank 2 moves vdd through the supply path, and tank 1 carries that onto the
interstage node. This third path is outside both cuts, so the extracted Z is not the stage's.

The probed fixture of the stages and stability benches now feeds vdd straight from its source, which
makes vdd an AC ground and each stage a true two-port in both modes. The differential and common-mode
stage K then agree (3.29 at tt). The bond wire's effect is judged on the whole LNA, whose benches keep
the full supply path.

The tanks and the stages' decoupling MIMs later moved from vdd to the tank rail, which the bias holds
a fixed drop below vdd through a native follower. The stage two-ports in common mode then gave K of
−247 and mu of −1.02 at 0.1 GHz at tt again, while the whole LNA stayed stable (common-mode K 4.45).
The rail is the same third path as before, now inside the LNA. The probed fixture holds the rail at
AC ground by a 1 F capacitor on the node xprobed.rail, which brought the stage K back to 1.65 in both
modes (``signoff sim signoff/lna.toml stability --corner tt``). The whole-LNA benches keep the real
rail.
