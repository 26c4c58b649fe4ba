.subckt refs VCM VREF IB VDD VSS
* Parent of vcm_buf. The follower loop is closed here so a testbench can
* open it at the leaf.
XBUF VCM VREF IB LOOP LOOP VDD VSS vcm_buf
.ends refs
