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
