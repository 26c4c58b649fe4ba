.subckt hoappg VDD VSS IN OUT VCM IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Xfront IN TIA_OUT TIA_OUT VCM IREF IB_CORE ALC_GATE ALC_GATE VCM_DRV VCM_DRV VDD VSS front
Xcore TIA_OUT OUT VCM IB_CORE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS bpcore
.ends hoappg

.subckt hoappg_routes TIA_OUT VCM IN OUT IB_CORE VSS
* Estimated loads of the macro's routes between front and bpcore and to its
* pins, for runs on the blocks' own extractions. The whole macro's
* extraction has them drawn, so runs of it leave this out.
Cw_tia_out TIA_OUT VSS 40f   ; 400 um from the TIA to the core
Cw_vcm VCM VSS 60f           ; 600 um from the references to the core and the pin
Cw_in IN VSS 20f             ; pad to the TIA
Cw_ib_core IB_CORE VSS 30f   ; 300 um from the bias block to the core
Cw_out OUT VSS 20f           ; core to the pin
.ends hoappg_routes
