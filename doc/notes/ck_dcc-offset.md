# ck_dcc: size of the duty step

The offset current is steered into taps on the input stage's collector loads, and the step in high time depends on how slowly that stage's differential output crosses zero. In the first version 168 Ω of the 500 Ω load sat above the tap and 20 fF was placed across the collectors. The step came out at 0.33 ps a code at the typical corner. Raising the capacitor to 45 fF and 70 fF raised the step, but the 90 ps high phase of a 45/55 input no longer settled, so code 0 shortened the high time by a further 5 to 10 ps and the ends of the range moved out to 30 to 50 ps either side of code 0. The tap now sits 400 Ω above the collector and 100 Ω below it, with about 12 fF across the collectors, which gives 0.65 to 0.85 ps a code over the three corners and shortens the high time by 0.7 to 0.8 ps at code 0.

The response stays convex because the crossing moves along an exponential edge, so the code range reaches 45 to 54 ps below and 36 to 46 ps above code 0 while the step near code 0 stays close to 0.7 ps.
