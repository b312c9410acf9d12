* hbt_array_16 junction VBE spread and collector leakage
* each junction diode-connected and fed 1 uA (62.5 nA a unit), emitters on ground

vsup vdd 0 {vdd}
xdut c1 c1 0 c2 c2 0 c3 c3 0 c4 c4 0 0 hbt_array_16
i1 vdd c1 1u
i2 vdd c2 1u
i3 vdd c3 1u
i4 vdd c4 1u

* leakage copy: base and emitter grounded, collector at 1 V
xleak l1 0 0 l2 0 0 l3 0 0 l4 0 0 0 hbt_array_16
vl1 vl l1 0
vl2 vl l2 0
vl3 vl l3 0
vl4 vl l4 0
vleak vl 0 1.0

.control
op
let vbe1 = v(c1)
let vbe2 = v(c2)
let vbe3 = v(c3)
let vbe4 = v(c4)
let high = max(max(vbe1, vbe2), max(vbe3, vbe4))
let low = min(min(vbe1, vbe2), min(vbe3, vbe4))
let vbe_spread_mv = 1000 * (high - low)
let vbe_diff_mv = 1000 * (vbe1 - vbe4)
let leak_na = 1e9 * max(max(i(vl1), i(vl2)), max(i(vl3), i(vl4)))
echo "vbe_q1_v = $&vbe1"
echo "vbe_spread_mv = $&vbe_spread_mv"
echo "vbe_diff_mv = $&vbe_diff_mv"
echo "leak_na = $&leak_na"
.endc
.end
