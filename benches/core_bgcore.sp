IKAT bandgap core alone, vbg swept to the balance of va and vb
.include ../spice/ikat_bgcore.spice

vdd vddio 0 {vdd}
vbg vbg 0 1.0
xcore vddio 0 vbg va vb vref ikat_bgcore

* Find vbg where va equals vb, the point that the error amplifier holds
.control
dc vbg 0.9 1.2 0.2m
let unbalance = v(va) - v(vb)
let r2_drop = v(vbg) - v(vb)
meas dc vbg_v when unbalance=0
meas dc vref_v find v(vref) when unbalance=0
meas dc drop_v find r2_drop when unbalance=0
let branch_ua = 1e6*drop_v/(15*13.52e3)
echo "branch_ua = $&branch_ua"
.endc
.end
