crow8 leakage between the rails of the tap and the fillers

* one supply each, so each cell's current is read alone
Vtap vdd_tap 0 {vdd}
Vfill1 vdd_fill_1 0 {vdd}
Vfill2 vdd_fill_2 0 {vdd}

Xtap vdd_tap 0 crow8_tap
Xfill1 vdd_fill_1 0 crow8_fill_1
Xfill2 vdd_fill_2 0 crow8_fill_2

.control
op
let tap_pa = abs(i(Vtap)) * 1e12
let fill_1_pa = abs(i(Vfill1)) * 1e12
let fill_2_pa = abs(i(Vfill2)) * 1e12
echo "tap_leak_pa = $&tap_pa"
echo "fill_1_leak_pa = $&fill_1_pa"
echo "fill_2_leak_pa = $&fill_2_pa"
.endc
.end
