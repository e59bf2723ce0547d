* lv PMOS model card that names no level
.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ tr            =  27.0                        dta           =  0.0
.model sg13g2_lv_pmos_psp_rf pspnqs103va       type          =  -1
+ level         =  103.60                      tr            =  27.0
