# lvl_cmos2cml: tail headroom

With the input reference at 0.65 VDD (0.80 V at typical), the tail node fell to 0.20 V while the input was low. The unit sinks then carried about 17% less than with the input high, so outp swung 0.25 V against 0.30 V on outn.

The reference was raised to 0.72 VDD and the tail to seven units (0.35 mA nominal). With the input low the tail now sits at 0.29 V at typical and 0.24 V at the slow corner, and the single-ended swing is 0.29 to 0.31 V on outp and 0.33 to 0.36 V on outn over the three corners. The reference was kept below 0.75 VDD because M2 must stay off with the input at VDD at the slow corner.
