* Droop, gross steps and settling of a regulation window from window_start
* to window_end, with VOUT and the enables saved on a 5 ns grid

* first and last 2 us of the window, for the precharge's settling
let early_end = window_start + 2u
let late_start = window_end - 2u
meas tran vout_early avg v(vout) from=window_start to=early_end
meas tran vout_late avg v(vout) from=late_start to=window_end
let drift_mv = (vout_late - vout_early) * 1e3
echo "window_drift_mv = $&drift_mv"

* Sort the window's cycles by the branches that each pumped (its last cycle
* has no next edge on the grid). Samples come from a 5 ns grid: VOUT just
* after each rising CLK edge, the enables in PHI1.
let cycle_start = floor(window_start / 100n + 0.5)
let cycle_end = floor(window_end / 100n + 0.5) - 1
set cycle_start = "$&cycle_start"
set cycle_end = "$&cycle_end"
set drift_mv = "$&drift_mv"
linearize v(vout) v(xdut.ea) v(xdut.eb)
let half = 0.8
let count = vector(4) * 0
let total = vector(4) * 0
let cycle = $cycle_start
while cycle lt $cycle_end
  let first = 20 * cycle + 1
  let change = v(vout)[first + 20] - v(vout)[first]
  let strength = (v(xdut.ea)[first + 7] gt half) + 2 * (v(xdut.eb)[first + 7] gt half)
  let change_mv = change * 1e3
  echo "cycle $&cycle: strength $&strength, change $&change_mv mV"
  let count[strength] = count[strength] + 1
  let total[strength] = total[strength] + change
  let cycle = cycle + 1
end
if count[0] eq 0
  echo "window: no skipped cycle in the window, so no droop or step figure"
  quit 1
end
let droop = total[0] / count[0]
let droop_mv = -droop * 1e3

echo "droop_mv = $&droop_mv"
let cycles_skipped = count[0]
let cycles_a = count[1]
let cycles_b = count[2]
let cycles_ab = count[3]
echo "cycles_skipped = $&cycles_skipped"
echo "cycles_a = $&cycles_a"
echo "cycles_b = $&cycles_b"
echo "cycles_ab = $&cycles_ab"

* gross step of each strength that pumped in the window
if count[1] gt 0
  let step_a_mv = (total[1] / count[1] - droop) * 1e3
  echo "step_a_mv = $&step_a_mv"
end
if count[2] gt 0
  let step_b_mv = (total[2] / count[2] - droop) * 1e3
  echo "step_b_mv = $&step_b_mv"
end
if count[3] gt 0
  let step_ab_mv = (total[3] / count[3] - droop) * 1e3
  echo "step_ab_mv = $&step_ab_mv"
end

* The precharge comes from the unit table, not from a run. A window whose
* mean still moves by more than a pumping cycle's step started too far from
* the regulated state, and its figures would belong to the precharge. The
* largest step is taken, because a strength may pump nothing in a faulty part.
let step_max_mv = 0
if count[1] gt 0
  let step_max_mv = step_a_mv
end
if count[2] gt 0
  if step_b_mv gt step_max_mv
    let step_max_mv = step_b_mv
  end
end
if count[3] gt 0
  if step_ab_mv gt step_max_mv
    let step_max_mv = step_ab_mv
  end
end
let drift_mv = $drift_mv
if abs(drift_mv) gt step_max_mv
  echo "window: VOUT's mean moved $&drift_mv mV from the first to the last 2 us, more than a step of $&step_max_mv mV"
  quit 1
end
