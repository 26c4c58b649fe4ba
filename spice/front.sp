.subckt front IN OUT FB VCM IREF IB_CORE INT GATE DRV SNS VDD VSS
* The drawn front end. Its three loops are broken at ports and joined in
* hoappg, so that a testbench can open each one on the extraction: the TIA
* at FB, the ALC between INT and GATE, the VCM follower between DRV and SNS.

* BIAS AND REFERENCES
Xbias IREF IB_TIA IB_CORE IB_REF IB_ALC VDD VSS bias
Xbuf VCM VREF IB_REF DRV SNS VDD VSS vcm_buf

* TIA AND ALC
Xtia IN OUT FB VREF IB_TIA VDD VSS tia
Xalc OUT IN IB_ALC INT GATE VDD VSS alc
.ends front
