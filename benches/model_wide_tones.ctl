* TWO TONES FROM -40 TO -20 DBM
* tone_emf is the EMF of one tone, 2 sqrt(2 * 50 ohm * P). The -30 dBm run is
* model_two_tone.ctl. Each run settles 10 ns, then takes one 200 ns beat.
alterparam tone_emf = 6.32456e-3                                    ; -40 dBm
reset
save p2
tran 5p 210n 0 10p
wrdata tone_m40.txt v(p2)
destroy

alterparam tone_emf = 11.2468e-3                                    ; -35 dBm
reset
save p2
tran 5p 210n 0 10p
wrdata tone_m35.txt v(p2)
destroy

alterparam tone_emf = 35.5656e-3                                    ; -25 dBm
reset
save p2
tran 5p 210n 0 10p
wrdata tone_m25.txt v(p2)
destroy

alterparam tone_emf = 63.2456e-3                                    ; -20 dBm
reset
save p2
tran 5p 210n 0 10p
wrdata tone_m20.txt v(p2)
destroy
