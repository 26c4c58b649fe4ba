* FRONT END AS THE MACRO DRIVES IT
* IREF takes 5 uA as from its pin and the core's bias line sits at 1 V.
* The loops stay open at FB, INT to GATE and DRV to SNS for the bench to
* close or break.
.subckt front_case IN OUT FB VCM INT GATE DRV SNS VDD VSS
Xfront IN OUT FB VCM IREF IBC INT GATE DRV SNS VDD VSS front
IIREF VDD IREF 5u
VIBC IBC VSS 1
.ends front_case
