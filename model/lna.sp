.subckt lna RFIN LS MIX RFOUT IREF TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS
* The model card lna_fit is written by the model testbench for its corner.
Nlna RFIN LS RFOUT VSS lna_fit

* PINS THE MODEL LEAVES OPEN
* The mixer output, the reference input and the trim pins have no model. These loads only give
* their nodes a DC path in the fixture.
Rmix MIX VSS 1meg
Riref IREF VSS 16k                                                  ; reference input near 0.8 V
Rtrim0 TRIM0 VSS 1meg
Rtrim1 TRIM1 VSS 1meg
Rtrim2 TRIM2 VSS 1meg
Rtrim3 TRIM3 VSS 1meg
.ends lna
