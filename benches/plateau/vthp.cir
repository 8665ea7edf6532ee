sg13_hv_pmos threshold at zero bias and over the source-bulk bias
* ---------------------------------------------------------------------------
* vthp.cir    hv PMOS threshold by constant current
* ---------------------------------------------------------------------------

* corner.inc also sets the finger sizes of MP1 and MP3 (w_mp1, l_mp1, w_mp3,
* l_mp3) and the criterion current per square (i_square, 100 nA by default).
.include corner.inc

* The threshold is the |Vsg| at which |Id| = i_square x W/L, with |Vds| = VDDH/2.
* VDDH/2 is about the drain bias of MP1 and MP3 on the plateau, so the DIBL
* shift is that of the bias where Eq. (4) is applied.
.param vsd={vddh/2}

* ---------------------------------------------------------------------------
* Probe device, source vsb below the well at VDDH
* ---------------------------------------------------------------------------

.subckt pmos_probe sg well params: vsb=0 w=1u l=0.45u
VS s 0 {vddh-vsb}
EG g s sg 0 -1
VD d 0 {vddh-vsb-vsd}
XM d g s well sg13_hv_pmos w={w} l={l} ng=1 m=1
.ends pmos_probe

VVDDH vddh 0 {vddh}
VSG   sg   0 0

* ---------------------------------------------------------------------------
* MP1 at zero bias, one finger of MP3 from 0 to VDDH source-bulk bias
* ---------------------------------------------------------------------------

XMP1 sg vddh pmos_probe vsb=0 w={w_mp1} l={l_mp1}
XB0  sg vddh pmos_probe vsb={0.0*vddh} w={w_mp3} l={l_mp3}
XB1  sg vddh pmos_probe vsb={0.1*vddh} w={w_mp3} l={l_mp3}
XB2  sg vddh pmos_probe vsb={0.2*vddh} w={w_mp3} l={l_mp3}
XB3  sg vddh pmos_probe vsb={0.3*vddh} w={w_mp3} l={l_mp3}
XB4  sg vddh pmos_probe vsb={0.4*vddh} w={w_mp3} l={l_mp3}
XB5  sg vddh pmos_probe vsb={0.5*vddh} w={w_mp3} l={l_mp3}
XB6  sg vddh pmos_probe vsb={0.6*vddh} w={w_mp3} l={l_mp3}
XB7  sg vddh pmos_probe vsb={0.7*vddh} w={w_mp3} l={l_mp3}
XB8  sg vddh pmos_probe vsb={0.8*vddh} w={w_mp3} l={l_mp3}
XB9  sg vddh pmos_probe vsb={0.9*vddh} w={w_mp3} l={l_mp3}
XB10 sg vddh pmos_probe vsb={1.0*vddh} w={w_mp3} l={l_mp3}

.dc VSG 0 {vddh} 1m

.meas dc vthp    when i(v.xmp1.vd)={i_square*w_mp1/l_mp1}
.meas dc vth_b0  when i(v.xb0.vd)={i_square*w_mp3/l_mp3}
.meas dc vth_b1  when i(v.xb1.vd)={i_square*w_mp3/l_mp3}
.meas dc vth_b2  when i(v.xb2.vd)={i_square*w_mp3/l_mp3}
.meas dc vth_b3  when i(v.xb3.vd)={i_square*w_mp3/l_mp3}
.meas dc vth_b4  when i(v.xb4.vd)={i_square*w_mp3/l_mp3}
.meas dc vth_b5  when i(v.xb5.vd)={i_square*w_mp3/l_mp3}
.meas dc vth_b6  when i(v.xb6.vd)={i_square*w_mp3/l_mp3}
.meas dc vth_b7  when i(v.xb7.vd)={i_square*w_mp3/l_mp3}
.meas dc vth_b8  when i(v.xb8.vd)={i_square*w_mp3/l_mp3}
.meas dc vth_b9  when i(v.xb9.vd)={i_square*w_mp3/l_mp3}
.meas dc vth_b10 when i(v.xb10.vd)={i_square*w_mp3/l_mp3}

.end
