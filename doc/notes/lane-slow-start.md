# Lane: second optran step at the slow corner

The lane's operating point comes from `optran` with supplies stepped from zero, which is marginal
at the slow corner in the clock path's first stages (`ck_dcc-ramp.md`, `duty-bench-start.md`). The
duty and model benches already run a deck whose operating point fails once more with 150 ps steps
instead of 100 ps. The lane bench now does the same, and fails only when the second attempt fails
too. Its printed CPU time includes a failed attempt.

The lane stop that prompted this was not the marginal start. The first slow run on the extracted
final mux failed with both steps because the extraction had turned self-heating back on in its
npn13G2 devices (`mux_pdrv-extracted-self-heating.md`). With that repaired, the slow, typical and fast
lane runs found their operating points at the first step.
