Pixel follower gain and linearity through the row select
* Pixel 0 is read through its row select; its photodiode node is swept from VDD less the signal
* swing up to VDD (reset off). Pixel 1 stands on the same line, reset to VDD and unselected. The
* sample switch is closed onto the sample load. gain is the slope at mid-swing over +-50 mV; inl_pct
* is the largest distance of the line's level from the straight line through the sweep's ends, in
* % of the output span (the sizing's leash.pixel.sizing.endpoint_inl_pct reads the same way).
.csparam vdd={vdd}
.csparam swing={col_swing}
VDD vdd 0 {vdd}
VIB vref 0 {vdd}
IB vref ib {col_ibias}
VPD pd0 0 {vdd - col_swing/2}
VRSTB0 rstb0 0 {vdd}
VRSTB1 rstb1 0 0
VRS0 rs0 0 {vdd}
VRS1 rs1 0 0
VSAMP samp 0 {vdd}
XDUT vdd 0 pd0 pd1 rstb0 rstb1 rs0 rs1 col smp samp ib pixel_column
CCOL col 0 {ccol}
CSMP smp 0 {csmp}

.control
let lo = vdd - swing
let step = swing / 100
dc vpd $&lo $&vdd $&step
let x = v(pd0)
let y = v(col)
let signal_v = y[0]
let reset_v = y[100]
let slope = (y[100] - y[0]) / (x[100] - x[0])
let deviation = abs(y - (y[0] + slope * (x - x[0])))
let inl_pct = 100 * vecmax(deviation) / abs(y[100] - y[0])
let gain = (y[55] - y[45]) / (x[55] - x[45])
print gain inl_pct signal_v reset_v
.endc
.end
