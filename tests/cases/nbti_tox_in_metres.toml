# Broken copy of data/nbti.toml for a refusal test: tox is in m.
# Constants of the reaction-diffusion threshold-shift model, section 2.1 of
# "Process Variation and NBTI Tolerant Standard Cells to Improve Parametric
# Yield and Lifetime of ICs". Lengths are in nm and times in s, as in the cited
# model, so C is in nm^2/s and te = tox.
#
# K, E0, Ea, T0, xi1 and xi2 are the 65 nm predictive-technology constant set
# of the cited model (S. Bhardwaj et al., "Predictive modeling of the NBTI
# effect for reliable design", IEEE CICC 2006). We took them from two public
# implementations of that model, which give the same value for each. The CICC
# paper itself was not at hand.

[constants.q]
value = 1.602176634e-19
unit = "C"
source = "elementary charge, exact in the 2019 SI"

[constants.eox]
value = 3.4531332470e-20
unit = "F/nm"
source = "the kit's PSP model card, parameter EPSROXO = 3.9 of sg13g2_lv_pmos_psp, times the vacuum permittivity 8.8541878128e-21 F/nm"

[constants.tox]
value = 1.9704
unit = "m"
source = "the kit's PSP model card, parameter TOXO of sg13g2_lv_pmos_psp (1.9704e-9 m times sg13g2_lv_pmos_toxo, which is 1 in section mos_tt of cornerMOSlv.lib)"

[constants.K]
value = 8.0e4
unit = "s^-0.25 C^-0.5 nm^-2"
source = "Bhardwaj et al., IEEE CICC 2006, 65 nm PTM NBTI constant set (the paper, section 2.1.1); the only published value our search found"

[constants.E0]
value = 0.335
unit = "V/nm"
source = "Bhardwaj et al., IEEE CICC 2006, 65 nm PTM NBTI constant set (the paper, section 2.1.1); the only published value our search found"

[constants.Ea]
value = 0.49
unit = "eV"
source = "Bhardwaj et al., IEEE CICC 2006, 65 nm PTM NBTI constant set (the paper, section 2.1.1); the only published value our search found"

[constants.T0]
value = 1.0e-8
unit = "s/nm^2"
source = "Bhardwaj et al., IEEE CICC 2006, 65 nm PTM NBTI constant set (the paper, section 2.1.1); the only published value our search found"

[constants.xi1]
value = 0.9
unit = "1"
source = "Bhardwaj et al., IEEE CICC 2006, 65 nm PTM NBTI constant set (the paper, section 2.1.1); the only published value our search found"

[constants.xi2]
value = 0.5
unit = "1"
source = "Bhardwaj et al., IEEE CICC 2006, 65 nm PTM NBTI constant set (the paper, section 2.1.1); the only published value our search found"

[constants.n]
value = 0.25
unit = "1"
source = "the paper, section 2.1.1, which chooses the hydrogen-based model (n = 1/4)"

[constants.Vt]
value = 0.35
unit = "V"
source = "assumed, magnitude of the lv PMOS threshold, near the 0.34 V constant-current threshold (100 nA W/L at |Vds| = 50 mV, 25 C) of an ngspice run of the kit's sg13_lv_pmos, W = 1 um, L = 0.13 um"

[constants.k]
value = 8.617333262e-5
unit = "eV/K"
source = "Boltzmann constant, exact in the 2019 SI, rounded to 10 digits"

[constants.Tclk]
value = 1.0e-8
unit = "s"
source = "assumed, a 100 MHz stress clock"

[defaults.lifetime]
value = 10.0
unit = "year"
source = "the paper, sections 1 and 3 (target lifetime of 10 years)"

[defaults.duty]
value = 0.5
unit = "1"
source = "the paper, section 2.1.2 (duty cycle assumed to be 0.5)"

[defaults.vgs]
value = 1.2
unit = "V"
source = "assumed, gate bias equal to the 1.2 V supply of the typ corner (twinagebench architecture, section Corners)"

[defaults.temperature]
value = 125.0
unit = "C"
source = "assumed, the stress temperature of twinagebench architecture, section Corners"
