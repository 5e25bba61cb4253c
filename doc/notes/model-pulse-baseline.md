# Model: tap pulse baseline

The first run of the `blocks` bench at the typical corner stopped with "pulse response has not
settled: 5.33 mV in its last UI against a 11.8 mV peak". The pulse was the pre tap's, which carries
no units at pre 0. It held no response of its own, only the output's clock feedthrough and slow drift
measured against a constant level.

The feedthrough is in every tap's pulse too. At the near-end pads of the schematic driver
(typical corner) the static output carries a ripple that repeats every clock period, about 4 mV
peak to peak, and a constant baseline leaves it in the pulse. Summing pulses one UI apart into a step
adds that ripple once for every UI of the pulse window, so the step would have carried about ten times
the ripple.

Two changes fixed it. A tap with no units is no longer simulated or modelled, since it sends nothing.
Each pulse now has the waveform of the clock period before its bit, repeated, taken off in place of a
constant level, which removes the ripple to within 0.5 mV. The ripple itself is left out of the model,
because the channel loses 24 dB at 10 GHz and leaves about 0.2 mV of it at the far end.
