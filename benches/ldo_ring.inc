* ==============================================================================
* ldo_ring.inc  Swing-back ratio of VOUT after a load step at 20 us
* ==============================================================================

* The load steps up at 20 us, so VOUT dips first. The dip is measured from
* the level settled over 115 us to 120 us, which must hold within 1 % of the
* dip against the 5 us before it. The swing-back is the largest rise above
* the settled level after VOUT has come back through 99 % of the dip, and
* the ratio is swing-back over dip, 0 when VOUT does not rise past its level.
* A measure that fails leaves its preset, which the checks below refuse.
.control
let settled = -1e9
let before = 1e9
let vmin = 1e9
let vback = 1e9
meas tran settled avg v(vout) from=115u to=120u
meas tran before  avg v(vout) from=110u to=115u
meas tran vmin    min v(vout) from=20u to=120u
let dip = settled - vmin
if dip le 0
  echo "error: VOUT does not dip after the load step"
  quit 1
end
let drift = abs(before - settled)
if drift gt 0.01 * dip
  echo "error: VOUT drifts by $&drift V at the end, against a dip of $&dip V"
  quit 1
end
let level = vmin + 0.01 * dip
let tback = -1
meas tran tback when v(vout)=level rise=1
if tback lt 20u
  echo "error: VOUT does not come back through 99 % of its dip"
  quit 1
end
set tback = "$&tback"
meas tran vback max v(vout) from=$tback to=120u
if vback gt 1e8
  echo "error: no peak of VOUT after it came back"
  quit 1
end
let back = vback - settled
if back lt 0
  let back = 0
end
let ring_ratio = back / dip
let dip_uv = dip * 1e6
echo "ring_ratio = $&ring_ratio"
echo "dip_uv = $&dip_uv"
.endc
