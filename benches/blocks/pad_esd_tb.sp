pad_esd block testbench: pad capacitance at the driver's levels
.include corner.spice
.include cells/pad_esd.spice

vvcc vcc 0 {vcc}
vhigh high 0 dc {vcc-0.2} ac 1
vlow low 0 dc {vcc-0.6} ac 1
xhigh high vcc 0 pad_esd
xlow low vcc 0 pad_esd

.control
set num_threads=1
ac lin 3 10meg 5g
let w = 2 * pi * frequency
let c_high = -imag(i(vhigh)) / w
let c_low = -imag(i(vlow)) / w
let pad_ff = c_high[0] * 1e15
let pad_5g_ff = c_high[2] * 1e15
let pad_low_ff = c_low[0] * 1e15
echo "pad_ff = $&pad_ff"
echo "pad_5g_ff = $&pad_5g_ff"
echo "pad_low_level_ff = $&pad_low_ff"
op
let leak_na = -i(vhigh) * 1e9
echo "pad_leakage_na = $&leak_na"
.endc
.end
