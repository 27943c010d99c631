* TWO-TONE TRANSIENT
* 10 ns to settle, then one 200 ns beat.
save p2
tran 5p 210n 0 10p
wrdata two_tone.txt v(p2)
