# Duty loop bench: control vectors named like nodes

The first short run of `benches/blocks/duty_loop_tb.sp` (typical, settle shortened to a fraction of a word) printed the whole waveform of the net `chop` where the chop state of a decision belonged. Its control section kept the chop state in a vector `chop` and the decision in a vector `dec`, the names of two saved nets. While the transient is paused, `let` and `$&` find the transient's vectors first, so `$&chop` read the saved net, and `let dec = ...` would have written over the saved waveform of `dec` that the next decision reads.

The control vectors are now `chop_state` and `decision`, and no control vector shares a name with a net of the deck. The second short run printed one value for each field of the twelve decisions and ended with the flip codes, the final code and the high time.
