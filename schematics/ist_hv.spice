* ist_hv schematic
* ---------------------------------------------------------------------------
* ist_hv.spice    Inverse Schmitt trigger, Y = !A, thick oxide on VDDH
* ---------------------------------------------------------------------------

.subckt ist_hv A Y VDDH VSS
* Schmitt trigger, output S
XMP5  SP   A    VDDH VDDH sg13_hv_pmos w=0.5u  l=0.45u ng=1 m=1
XMP7  S    A    SP   VDDH sg13_hv_pmos w=0.5u  l=0.45u ng=1 m=1
XMP6  VSS  S    SP   VDDH sg13_hv_pmos w=1.5u  l=0.45u ng=1 m=1
XMN5  SN   A    VSS  VSS  sg13_hv_nmos w=0.3u  l=0.45u ng=1 m=1
XMN7  S    A    SN   VSS  sg13_hv_nmos w=0.3u  l=0.45u ng=1 m=1
XMN6  VDDH S    SN   VSS  sg13_hv_nmos w=0.6u  l=0.45u ng=1 m=1
* variable-threshold inverter, S high selects Vth_L and S low Vth_H
XMP8  Y    A    VDDH VDDH sg13_hv_pmos w=0.3u  l=0.45u ng=1 m=1
XMP10 YP   A    VDDH VDDH sg13_hv_pmos w=0.75u l=0.45u ng=1 m=1
XMP9  Y    S    YP   VDDH sg13_hv_pmos w=1u    l=0.45u ng=1 m=1
XMN8  Y    A    VSS  VSS  sg13_hv_nmos w=0.3u  l=1u    ng=1 m=1
XMN10 YN   A    VSS  VSS  sg13_hv_nmos w=0.3u  l=0.45u ng=1 m=1
XMN9  Y    S    YN   VSS  sg13_hv_nmos w=1u    l=0.45u ng=1 m=1
.ends ist_hv
