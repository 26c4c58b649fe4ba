* three noise currents into one node, each read at the input
.temp 26.85
.model nch nmos level=1 kp=100u vto=0.5 lambda=0 kf=0

* KIT-LIKE WRAPPERS
.subckt head_body a b
rhead a m 200
rbody m b 800
.ends
.subckt unit a b
x0 a b head_body
.ends
.subckt nfet d g s b
mnfet d g s b nch w=10u l=10u
.ends

.subckt cell a vb g
xr1 a vb unit
xm1 a g 0 0 nfet
.ends

xa a vb g cell
r2 a vb 3k
vb vb 0 1
vg g 0 0.7
iin a 0 dc 0 ac 1

.control
noise v(a) iin lin 3 50k 150k 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_devices.txt all
echo "run_done = 1"
.endc
.end
