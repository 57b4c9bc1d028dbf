Pixel column current, reading a dark pixel
* Pixel 0 is read through its row select at its reset level, pixel 1 reset and unselected, the
* sample switch closed. icol_ua is the current from VDD and from the bias reference together.
VDD vdd 0 {vdd}
VIB vref 0 {vdd}
IB vref ib {col_ibias}
VPD pd0 0 {vdd}
VRSTB0 rstb0 0 {vdd}
VRSTB1 rstb1 0 0
VRS0 rs0 0 {vdd}
VRS1 rs1 0 0
VSAMP samp 0 {vdd}
XDUT vdd 0 pd0 pd1 rstb0 rstb1 rs0 rs1 col smp samp ib pixel_column
CCOL col 0 {ccol}
CSMP smp 0 {csmp}

.control
op
let icol_ua = (-i(vdd) - i(vib)) * 1e6
print icol_ua
.endc
.end
