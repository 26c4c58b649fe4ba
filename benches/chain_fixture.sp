* PHOTODIODE AND MACRO
Xchip VDD 0 IN OUT VCM IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 hoappg
Cdiode IN 0 10p

* BIAS CURRENT SOURCE
Vsup_ref SUP_REF 0 {vdd}
Iref SUP_REF IREF dc 5u
Rref SUP_REF IREF 10meg
Cref SUP_REF IREF 1p

* LOADS OF THE NEXT STAGE
Cload OUT 0 2p
Cvcm_load VCM 0 10p
Ivcm_load 0 VCM 2u ; the most that the next stage may push into VCM

* TRIM PINS
Vtrim0 trim0_drive 0 {vdd*(code-2*floor(code/2))}
Vtrim1 trim1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim2 trim2_drive 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vtrim3 trim3_drive 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vtrim4 trim4_drive 0 {vdd*(floor(code/16)-2*floor(code/32))}
Rtrim0 trim0_drive TRIM0 1k
Rtrim1 trim1_drive TRIM1 1k
Rtrim2 trim2_drive TRIM2 1k
Rtrim3 trim3_drive TRIM3 1k
Rtrim4 trim4_drive TRIM4 1k

