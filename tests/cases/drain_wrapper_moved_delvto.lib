* lv PMOS wrapper whose second instance moves delvto away from 0
.subckt sg13_lv_pmos d g s b
+ w=0.35u l=0.28u ng=1 m=1 as=0 ad=0 pd=0 ps=0
.if (ng == 1)
    Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp
      + w=w
      + l=l
      + delvto=0
.else
    Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp
      + w=w
      + l=l
      + delvto=0.01
.endif
.ends
