/* A cell fragment without a runs digest */
cell (sg13g2_dfrbp_2) {
  area : 54.432;
}
