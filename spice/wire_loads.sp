* Estimated wire loads, one subcircuit per leaf cell
* Values are first estimates, about 0.2 fF/um of Metal2/Metal3 route over the expected lengths.
* Each set is dropped once its leaf is drawn and extracted, as the mixer core's has been.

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

* I/Q macro: the pair's bases and each quad's LO run to two channels
.subckt wl_rf_iq bp bn gnd
cbp bp gnd 60f
cbn bn gnd 60f
.ends

.subckt wl_lo_iq qp qn gnd
cqp qp gnd 60f
cqn qn gnd 60f
.ends
