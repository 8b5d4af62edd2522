
* FRONT-END NOISE at 105 C
* The servos open from 1 kHz up, the bank takes the code for 105 C, and the header's temperature is
* overridden for this analysis alone.
alter lsv1p = 1g
alter lsv1n = 1g
alter lsv2p = 1g
alter lsv2n = 1g
alter vtrim0 dc = @NOISE_BIT0@
alter vtrim1 dc = @NOISE_BIT1@
alter vtrim2 dc = @NOISE_BIT2@
alter vtrim3 dc = @NOISE_BIT3@
option temp = @NOISE_TEMP@
noise v(x2p, x2n) vdiff dec @NOISE_POINTS@ @BAND_START@ @BAND_STOP@ 1
setplot noise1
set wr_vecnames
wrdata noise.dat all
unset wr_vecnames
