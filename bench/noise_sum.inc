* Input-referred comparator noise from the integrated output noise and the kT/C terms.
* Wants onoise_total (V rms at the latch input), gain, c_store, c_inner (F) and boltzmann_temp (J).

* preamp, switches and sources, sampled on Cs and again in the compare
let preamp_v = sqrt(2) * onoise_total / gain

* storage reset: kT/C on each latch-side plate
let storage_v = sqrt(2 * boltzmann_temp / c_store) / gain

* StrongARM integration noise, 4kT/(A_int C_x) at its input, with a low
* integration gain A_int = 2 (gm/Id 5 over a 0.4 V discharge) as a bound
let latch_v = sqrt(4 * boltzmann_temp / (2 * c_inner)) / gain

let gain_vv = gain
let c_store_ff = c_store * 1e15
let c_inner_ff = c_inner * 1e15
let preamp_mv = preamp_v * 1000
let storage_mv = storage_v * 1000
let latch_mv = latch_v * 1000
let input_mv = sqrt(preamp_v^2 + storage_v^2 + latch_v^2) * 1000
print gain_vv c_store_ff c_inner_ff
print preamp_mv storage_mv latch_mv input_mv
