* RC divider charged by a ramp, for the start-point reader: at 1 ms the
* capacitor node is 0.5 V within 1 uV, and the source current is near zero.
V1 top 0 pwl(0 0 10u 1)
R1 top mid 1k
R2 mid 0 1k
C1 mid 0 10n
.control
tran 1u 1m 0.99m uic
set filetype=ascii
write rc_ramp.raw
echo "run_done = 1"
.endc
.end
