# ck_buf, ck_buf_lo, ck_dcc, div2_cml: device temperature with self-heating off

Self-heating is off in every npn13G2 of the clock path (`selft=0`), which leaves each device at the ambient temperature and drops its own rise. The kit's model has a thermal resistance of about 3.26 K/mW × (4/Nx)^0.9, 11.3 K/mW at one emitter. Each device therefore carries `dtemp` for its own mean dissipation, taken as its mean collector current times its mean Vce at the typical corner and rounded to a kelvin.

| Cell | Devices | Mean dissipation | dtemp |
| --- | --- | --- | --- |
| ck_buf | pair Q1, Q2 | 0.42 mW | 5 K |
| ck_buf | cascodes Q3, Q4 | 0.55 mW | 6 K |
| ck_buf | followers Q5, Q6 | 0.7 mW | 8 K |
| ck_buf_lo | pair Q1, Q2 | 0.1 mW | 1 K |
| ck_buf_lo | cascodes Q3, Q4 | 0.15 mW | 2 K |
| ck_buf_lo | followers Q5, Q6 | 0.25 mW | 3 K |
| ck_dcc | input pair Q1, Q2 | 0.2 mW | 2 K |
| ck_dcc | cascodes Q3, Q4, output pair Q5, Q6 | 0.26 to 0.3 mW | 3 K |
| ck_dcc | followers Q7, Q8 | 0.54 mW | 6 K |
| ck_dcc | diode Q9 | 0.05 mW | 0 K |
| div2_cml | latch devices | 0.16 mW | 2 K |
| div2_cml | followers Q14, Q15 | 0.24 mW | 3 K |

What is lost is the thermal transient. The model's thermal time constant is Rth × Cth, about 5 ns at any emitter count, so after a change of bias or of duty code a device's temperature, and with it its Vbe (about −1 mV/K), would drift for a few ns before it settles. A fixed `dtemp` gives the settled value at once. The mean of a clocked device's dissipation doesn't change from cycle to cycle, so a running clock loses nothing else. The rise is also fixed at its typical-corner value, while at the fast corner's higher VCC the followers dissipate about 10% more.
