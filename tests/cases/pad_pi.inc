* Matched 50 ohm pi pad of 6.02 dB (voltage ratio 2): shunt 50 (2+1)/(2-1) = 150 ohm,
* series 50 (2^2-1)/(2*2) = 37.5 ohm.
rpa p1 0 150
rpb p1 p2 37.5
rpc p2 0 150
