.subckt hoappg VDD VSS IN OUT VCM IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* BIAS AND REFERENCES
Xbias IREF IB_TIA IB_CORE IB_REF IB_ALC VDD VSS bias
Xrefs VCM VREF IB_REF VDD VSS refs

* SIGNAL PATH
Xtia IN TIA_OUT TIA_OUT VREF IB_TIA VDD VSS tia
Xalc TIA_OUT IN IB_ALC ALC_GATE ALC_GATE VDD VSS alc
Xcore TIA_OUT OUT VCM IB_CORE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS bpcore

* ROUTES BETWEEN BLOCKS
Cw_tia_out TIA_OUT VSS 40f   ; estimated wire load, 400 um TIA to core
Cw_vref VREF VSS 30f         ; estimated wire load, 300 um refs to TIA
Cw_vcm VCM VSS 60f           ; estimated wire load, 600 um refs to core and pin
Cw_in IN VSS 20f             ; estimated wire load, pad to TIA
Cw_ib_alc IB_ALC VSS 20f     ; estimated wire load, 200 um bias to ALC
Cw_out OUT VSS 20f           ; estimated wire load, core to pin
.ends
