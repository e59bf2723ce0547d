* Four inverters whose nets already carry, in other case, the names an aged copy would give XP1
.subckt netlist_taken_names A Y VDD VSS
XP1 a_xp1 A VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XN1 a_xp1 A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP2 A_XP1_age a_xp1 VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XN2 A_XP1_age a_xp1 VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP3 vage_xp1 A_XP1_age VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XN3 vage_xp1 A_XP1_age VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP4 Y vage_xp1 VDD VDD sg13_lv_pmos
+ w=420.00n l=130.00n ng=1 m=1
XN4 Y vage_xp1 VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
.ends
