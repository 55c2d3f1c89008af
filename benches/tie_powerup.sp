crow8 power-up of the tie cell

* supply ramp, outputs left free
Vdd vdd 0 pwl(0 0 1u {vdd})
Xtie hi lo vdd 0 crow8_tie

.control
tran 1n 3u 0 1n

* levels at the end, as a share of the supply
meas tran supply_v find v(vdd) at=3u
meas tran hi_v find v(hi) at=3u
meas tran lo_v find v(lo) at=3u

let hi_level = 100 * hi_v / supply_v
let lo_level = 100 * abs(lo_v) / supply_v
echo "hi_pct = $&hi_level"
echo "lo_pct = $&lo_level"
.endc
.end
