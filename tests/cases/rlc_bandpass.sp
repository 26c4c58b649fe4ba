* parallel RLC band-pass driven by a current, f0 = 100.658 kHz, Q = 0.7906
I1 0 a dc 0 ac 1
R1 a 0 100k
L1 a 0 0.2
C1 a 0 12.5p
.control
ac dec 100 10k 1meg
set wr_singlescale
set wr_vecnames
wrdata rlc.txt v(a)
echo "run_done = 1"
.endc
.end
