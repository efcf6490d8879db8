* Settling of the bias lines after the supply ramp and after pd falls, for the start-up benches
.control
set noaskquit
run

* SETTLING
* Each window ends where the next pd edge begins, and its last 90 ns give the final value.
let ramp_end = 1u
let pd_rise = 5u
let release = 7.001u
let stop = 11u
let window = pd_rise - ramp_end
let in_on = (time ge ramp_end) and (time lt pd_rise - 10n)
let in_wake = (time ge release) and (time lt stop - 10n)
let tail_on = (time ge pd_rise - 100n) and (time lt pd_rise - 10n)
let tail_wake = (time ge stop - 100n) and (time lt stop - 10n)
let vfinal = v(vcc)[length(v(vcc)) - 1]
let settle = 0
let index = 0
foreach node ntail vb_pair vb_quad
  let s = v($node)
  let final_on = mean(s * tail_on) / mean(tail_on)
  let final_wake = mean(s * tail_wake) / mean(tail_wake)
  let bad_on = abs(s - final_on) gt 0.01 * abs(final_on)
  let bad_wake = abs(s - final_wake) gt 0.01 * abs(final_wake)
  let settle_on = vecmax(bad_on * in_on * time) - ramp_end
  let settle_wake = vecmax(bad_wake * in_wake * time) - release
  let worst = settle_on
  if settle_wake gt worst
    let worst = settle_wake
  end

  * A reference that never started settles at once on a wrong level, so the levels are checked too.
  * Bounds in the order of the loop: ntail, vb_pair, vb_quad.
  let low = 0.3
  let high = 0.8
  if index eq 1
    let low = vfinal - 0.2
    let high = vfinal - 0.02
  end
  if index eq 2
    let low = 0.9
    let high = vfinal - 0.15
  end
  let index = index + 1
  if (final_on lt low) or (final_on gt high) or (final_wake lt low) or (final_wake gt high)
    echo "$node is off its level: $&final_on V after the ramp, $&final_wake V after PD"
    let worst = window
  end
  if worst gt settle
    let settle = worst
  end
end
let settle_us = settle * 1e6
print settle_us
.endc
