pad and esd capacitance at 1.25 GHz

vsup vddp 0 {vdd}
vpad pad 0 dc 0.6 ac 1
xpad pad vddp 0 pad_esd

.control
set num_threads=1
ac lin 1 1.25g 1.25g
let cap = imag(-i(vpad)) / (2*pi*frequency) * 1e15
if length(cap) = 1
  echo cap_ff = $&cap
end
.endc
.end
