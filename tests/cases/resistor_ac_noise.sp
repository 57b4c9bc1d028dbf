Noise of a resistor with a separate ac= value
* R2 is 100G at DC and 10T in AC: the operating point gives 10p times 100G || 1T, and .noise
* gives R1's current noise through 10T || 1T, and nothing from R2, which is noiseless
.temp 27
.option gmin=1e-15
I1 0 out dc 10p ac 1
R1 out 0 1T
R2 out 0 100G ac=10T noisy=0

.control
op
let dc_v = v(out)
print dc_v
noise v(out) i1 lin 1 1k 1k
setplot noise1
let density = onoise_spectrum
print density
.endc
.end
