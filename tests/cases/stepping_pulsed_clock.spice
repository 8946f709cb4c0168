Pulsed compare clock with an RC load and a slow sine
vclock clock 0 pulse(0 1.2 10n 0.2n 0.2n 5n 20n)
rclock clock load 1k
cload load 0 1p
vslow slow 0 sin(0 1 10meg)
rslow slow 0 1k
.control
save v(clock) v(load) v(slow)
tran 0.1n 100n 0 1n
set wr_singlescale
set wr_vecnames
wrdata steps.txt v(clock)
.endc
.end
