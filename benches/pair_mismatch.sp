* pair_mismatch: drain current offset of pair_nfet_w10_l0p5_u8_abba_d2_common

* The supply comes from the corner. The gate bias vgate is a parameter of each kit's
* configuration, set for 75 uA in each device at tt (half of one input pair's tail).

xdut da db ga gb s b pair_nfet_w10_l0p5_u8_abba_d2_common

* BIAS
vgate gbias 0 {vgate}
vstep g gbias 0
vga ga g 0
vgb gb g 0
vda da 0 {vdd/2}
vdb db 0 {vdd/2}
vs s 0 0
vb b 0 0

.control
op
let ia = -i(vda)
let ib = -i(vdb)
let id_ua = 1e6 * (ia + ib) / 2
let offset_pct = 100 * (ia - ib) / ((ia + ib) / 2)
let abs_offset_pct = abs(offset_pct)
print offset_pct abs_offset_pct id_ua

* GM/ID FROM A 2 MV GATE STEP
dc vstep -1m 1m 1m
let both = -i(vda) - i(vdb)
let gm_over_id = (both[2] - both[0]) / 2e-3 / both[1]
print gm_over_id
.endc

.end
