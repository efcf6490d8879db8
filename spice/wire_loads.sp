* Estimated wire loads, one subcircuit per leaf cell
* Values are first estimates, about 0.2 fF/um of Metal2/Metal3 route over the expected lengths.
* Each set is dropped once its leaf is drawn and extracted.

.subckt wl_bias ntail vb_pair vb_quad gnd
cntail ntail gnd 150f
cvbpair vb_pair gnd 100f
cvbquad vb_quad gnd 60f
.ends

.subckt wl_rf_input bp bn gnd
cbp bp gnd 30f
cbn bn gnd 30f
.ends

.subckt wl_lo_input qp qn gnd
cqp qp gnd 40f
cqn qn gnd 40f
.ends

* Bottom plates of C1/C2 face X/Y: about 0.006 fF/um^2 over 6400 um^2.
.subckt wl_mixer_core bp bn c1 c2 e1 e2 x y op on gnd
cbp bp gnd 20f
cbn bn gnd 20f
cc1 c1 gnd 30f
cc2 c2 gnd 30f
ce1 e1 gnd 25f
ce2 e2 gnd 25f
cx x gnd 70f
cy y gnd 70f
cop op gnd 30f
con on gnd 30f
.ends

.subckt wl_core_tail ntail gnd
cntail ntail gnd 50f
.ends

.subckt wl_if_filter op on gnd
cop op gnd 20f
con on gnd 20f
.ends

.subckt wl_post_amp if_p if_n gnd
cifp if_p gnd 60f
cifn if_n gnd 60f
.ends
