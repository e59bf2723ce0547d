/* runs digest: dddddddddddddddddddddddddddddddddddddddddddddddddddddddddddddddd */
/* reading digest: dddddddddddddddddddddddddddddddddddddddddddddddddddddddddddddddd */
cell (sg13g2_dfrbp_2) {
  pin (D) {
    timing () {
      related_pin : "CLK";
      timing_type : setup_rising;
      rise_constraint (CONSTRAINT_4x4) {
        index_1 ("0.0186, 0.51636");
        values ( "0.1, 0.2" 
  }
}
