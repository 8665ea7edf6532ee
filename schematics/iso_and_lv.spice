* iso_and_lv
* ---------------------------------------------------------------------------
* iso_and_lv.spice    Isolation AND, Y = A & EN: NAND2 then inverter, thin oxide, VDD domain
* ---------------------------------------------------------------------------

.subckt iso_and_lv A EN Y VDD VSS
XMN1  Y_N  A    N1   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN2  N1   EN   VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP1  Y_N  A    VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP2  Y_N  EN   VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN3  Y    Y_N  VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP3  Y    Y_N  VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends iso_and_lv
