# latch_cml_pk: load resistor and peaking

The output capacitance was first taken from a small-signal admittance with the latch balanced,
about 33 fF with Nx=1 pairs. With the 0.5 nH spiral that asked for a load near 220 Ω, and the
step then overshot 2 to 5 %. At the balanced point the next stages' pairs carry half the current
and show their full diffusion capacitance, which a 0.3 V step does not see. The capacitance is now
taken from settled outputs, high and low, which gives about 25 fF with Nx=1 everywhere and 31 fF
with the hold pair at Nx=2.

With Nx=1 everywhere and 250 Ω the peaking ratio was 0.32 at the typical corner, but a step with
20 ps edges overshot 1.3 to 1.6 % at the fast corner, where both the resistor and the capacitance
are lower. The hold pair is now Nx=2 and the load 232 Ω, which gives a ratio of 0.30 at the typical
corner and 0.33 at the fast one. The same step then overshoots 0.8 to 1.1 % at the fast corner and
under 0.8 % at the others.

The spiral's two ends differ in capacitance (9.1 and 3.3 fF in the current model). With the larger
one on the node between spiral and resistor the fast corner overshot 3 %, so the larger end goes
to VCC. The cell follows the model's statement of which pin that is.
