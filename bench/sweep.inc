* Threshold search at each pair of temps and vdds, keeping each threshold's span.
let top = ideal - 1
let bottom = ideal + 1
* The first condition searches 3 mV either side of the ideal thresholds in five steps, the
* others 1.5 mV either side of the first's in four, at the same resolution, each widening
* where it must.
let condition = 0
while condition < length(temps)
  let temp_now = temps[condition]
  let vdd_now = vdds[condition]
  let centre = ideal
  let span = 3m
  let steps = 5
  if condition > 0
    let centre = first
    let span = 1.5m
    let steps = 4
  end
.include bisect.inc
  if condition = 0
    let first = found
  end
  let up = found gt top
  let top = up * found + (1 - up) * top
  let down = found lt bottom
  let bottom = down * found + (1 - down) * bottom
  let error_now_mv = vecmax(abs(found - ideal)) * 1000
  print temp_now vdd_now error_now_mv
  let condition = condition + 1
end
let shift_mv = vecmax(top - bottom) * 1000
print shift_mv undecided
