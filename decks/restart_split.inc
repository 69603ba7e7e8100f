setplot const
let part1 = $&skew
let rest1 = skew - part1
let part2 = $&rest1
let part3 = rest1 - part2
alterparam d1 = $&part1
alterparam d2 = $&part2
alterparam d3 = $&part3
reset
delete all
