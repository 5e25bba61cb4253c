# Lane: second optran step at the slow corner

The lane's operating point comes from `optran` with supplies stepped from zero, which is marginal
at the slow corner in the clock path's first stages (`ck_dcc-ramp.md`, `duty-bench-start.md`). The
duty and model benches run a deck whose operating point fails again with the next of 100, 150, 70
and 200 ps steps. The lane bench now does the same, and fails only when every step fails. Its printed
CPU time includes the failed attempts.

The lane stop that prompted this was not the marginal start. The first slow run on the extracted
final mux failed with both steps because the extraction had turned self-heating back on in its
npn13G2 devices (`mux_pdrv-extracted-self-heating.md`). With that repaired, the slow, typical and fast
lane runs found their operating points at the first step.
