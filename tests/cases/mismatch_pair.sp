* two equal units of the trim array, whose ratio moves with the mismatch draw only
.include HEADER
I1 0 b 1u
I2 0 c 1u
XR1 b 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=100
XR2 c 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=100
.control
op
let ratio = v(b) / v(c)
echo "ratio = $&ratio"
echo "run_done = 1"
.endc
.end
