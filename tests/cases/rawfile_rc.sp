RC record for the raw file reader

vin in 0 pwl(0 0 1u 0 1.001u 1 5u 1)
r1 in out 1k
c1 out 0 1n

.control
tran 10n 5u
let ac = v(out)
let iac = i(vin)
let tank = v(in)
write rc_binary.raw ac iac tank
set filetype=ascii
write rc_ascii.raw ac iac tank
.endc
.end
