* TRIM SEARCH ON S21 AT 2.15 GHZ
* The tester's rule: bits are set MSB first and kept while S21 is at or below 13 dB, then the
* found code is compared with the next one up and the one nearer 13 dB is taken. Every step
* starts from a fresh operating point. Port 1 must be driven with AC 1 and port 2 with AC 0.
* The vectors are made in the const plot first, because a vector that a let makes in an
* analysis plot is lost with that plot's destroy.
setplot const
let trim_code = 0
let trim_bit = 8
let trim_try = 0
let trim_gain = 0
let trim_low = 0
let trim_high = 0
while trim_bit >= 1
  let trim_try = trim_code + trim_bit
  alterparam code = $&trim_try
  reset
  ac lin 1 2.15e9 2.15e9
  let trim_gain = db(2*v(p2))
  if trim_gain <= 13
    let trim_code = trim_try
  end
  destroy
  let trim_bit = trim_bit / 2
end

* NEAREST OF CODE AND CODE + 1
alterparam code = $&trim_code
reset
ac lin 1 2.15e9 2.15e9
let trim_low = db(2*v(p2))
destroy
if trim_code < 15
  let trim_try = trim_code + 1
  alterparam code = $&trim_try
  reset
  ac lin 1 2.15e9 2.15e9
  let trim_high = db(2*v(p2))
  destroy
  if abs(trim_high - 13) < abs(trim_low - 13)
    let trim_code = trim_try
  end
end
alterparam code = $&trim_code
reset
echo "code = $&trim_code"
