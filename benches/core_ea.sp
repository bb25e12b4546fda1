IKAT error amplifier alone, input offset with vbg fed back to inp
.include ../spice/ikat_ea.spice

vdd vddio 0 {vdd}
vref ref 0 0.75
ibias ib 0 1u
xea vddio 0 feedback ref out ib ikat_ea

* Feedback of 5/7 through an rppd string, about 5 uA at 1.05 V as the core draws
* inp is the inverting input at out, as va is in the core. The offset is read
* between the inputs, so the ratio's error does not enter it.
xtop_0 out top_1 0 rppd w=1u l=110u
xtop_1 top_1 feedback 0 rppd w=1u l=110u
xbottom_0 feedback bottom_1 0 rppd w=1u l=110u
xbottom_1 bottom_1 bottom_2 0 rppd w=1u l=110u
xbottom_2 bottom_2 bottom_3 0 rppd w=1u l=110u
xbottom_3 bottom_3 bottom_4 0 rppd w=1u l=110u
xbottom_4 bottom_4 0 0 rppd w=1u l=110u

.control
op
let offset_mv = 1e3*(v(feedback) - v(ref))
let out_v = v(out)
echo "offset_mv = $&offset_mv"
echo "out_v = $&out_v"
.endc
.end
