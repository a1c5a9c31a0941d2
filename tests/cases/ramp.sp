* Known waveforms for the raw file reader
vramp ramp 0 pwl(0 0 10n 1)
vstep step 0 pwl(0 0 4n 0 4.1n 2 8n 2)
rload ramp 0 1k
.tran 10p 10n
.control
set filetype=binary
run
write ramp.raw v(ramp) v(step) i(vramp)
quit
.endc
.end
