* Split of the supply power supply_p (W) into a quiet draw and the controller's edges.
* Wants first (s, start of the first conversion counted), conversions, and period (s,
* eight 12.5 ns slots at 10 MS/s).
* Quiet is the last 4 ns of slots 5 to 7, where only the tails, the bias and leakage
* draw. The falling clock edges into slots 1, 5 and 7 move no phase, so their energy
* above quiet is the controller's alone, and we take its other five edges as alike.
let slot = period / 8
let quiet_mask = time lt 0
let edge_mask = time lt 0
compose edge_slots values 1 5 7
let conversion = 0
while conversion < conversions
  let start = first + conversion * period
  let number = 5
  while number < 8
    let slot_end = start + (number + 1) * slot
    let quiet_mask = quiet_mask + (time gt (slot_end - 4.5n)) * (time lt (slot_end - 0.5n))
    let number = number + 1
  end
  let place = 0
  while place < 3
    let instant = start + edge_slots[place] * slot
    let edge_mask = edge_mask + (time gt (instant - 0.5n)) * (time lt (instant + 7.5n))
    let place = place + 1
  end
  let conversion = conversion + 1
end

let quiet_energy = integ(supply_p * quiet_mask)
let quiet_time = integ(quiet_mask)
let edge_energy = integ(supply_p * edge_mask)
let edge_time = integ(edge_mask)
let last = length(time) - 1
let quiet_w = quiet_energy[last] / quiet_time[last]
let edge_excess = (edge_energy[last] - quiet_w * edge_time[last]) / (3 * conversions)
let quiet_uw = quiet_w * 1e6
let logic_uw = edge_excess * 8 / period * 1e6
