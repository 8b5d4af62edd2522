.subckt outer_dac D1 D2 D3 D4 D5 D6 D7 SEL0 SEL1 SEL2 SWAP CK CKB VREFP VREFN OUTP OUTN Q1 Q2 Q3 Q4 Q5 Q6 Q7 QB1 QB2 QB3 QB4 QB5 QB6 QB7 VDDA VSSA

* SELECT AND PARK DECODE
XSELECT D1 D2 D3 D4 D5 D6 D7 SEL0 SEL1 SEL2 SWAP DS PARK0 PARK1 PARK2 PARK3 PARK4 PARK5 PARK6 PARK7 VDDA VSSA dac_select

* DATA LATCH PAIRS
XDATA0 DS CK CKB Q0 QB0 VDDA VSSA dac_latch
XDATA1 D1 CK CKB Q1 QB1 VDDA VSSA dac_latch
XDATA2 D2 CK CKB Q2 QB2 VDDA VSSA dac_latch
XDATA3 D3 CK CKB Q3 QB3 VDDA VSSA dac_latch
XDATA4 D4 CK CKB Q4 QB4 VDDA VSSA dac_latch
XDATA5 D5 CK CKB Q5 QB5 VDDA VSSA dac_latch
XDATA6 D6 CK CKB Q6 QB6 VDDA VSSA dac_latch
XDATA7 D7 CK CKB Q7 QB7 VDDA VSSA dac_latch

* PARK LATCH PAIRS
XPARK0 PARK0 CK CKB PK0 PKB0 VDDA VSSA dac_latch
XPARK1 PARK1 CK CKB PK1 PKB1 VDDA VSSA dac_latch
XPARK2 PARK2 CK CKB PK2 PKB2 VDDA VSSA dac_latch
XPARK3 PARK3 CK CKB PK3 PKB3 VDDA VSSA dac_latch
XPARK4 PARK4 CK CKB PK4 PKB4 VDDA VSSA dac_latch
XPARK5 PARK5 CK CKB PK5 PKB5 VDDA VSSA dac_latch
XPARK6 PARK6 CK CKB PK6 PKB6 VDDA VSSA dac_latch
XPARK7 PARK7 CK CKB PK7 PKB7 VDDA VSSA dac_latch

* UNITS
XCORE Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7
+ PK0 PK1 PK2 PK3 PK4 PK5 PK6 PK7 PKB0 PKB1 PKB2 PKB3 PKB4 PKB5 PKB6 PKB7
+ VREFP VREFN OUTP OUTN VDDA VSSA dac_core

* WIRE ESTIMATES
CWCK CK VSSA 40f $ clock spine past sixteen latch pairs, 400 um
CWCKB CKB VSSA 40f
CWQ0 Q0 VSSA 5f   $ spare's latch pair to the core's gate pins, 50 um
CWQB0 QB0 VSSA 5f
CWQ1 Q1 VSSA 25f  $ to the inner DAC, the CODE pins and the core, 250 um
CWQ2 Q2 VSSA 25f
CWQ3 Q3 VSSA 25f
CWQ4 Q4 VSSA 25f
CWQ5 Q5 VSSA 25f
CWQ6 Q6 VSSA 25f
CWQ7 Q7 VSSA 25f
CWQB1 QB1 VSSA 25f
CWQB2 QB2 VSSA 25f
CWQB3 QB3 VSSA 25f
CWQB4 QB4 VSSA 25f
CWQB5 QB5 VSSA 25f
CWQB6 QB6 VSSA 25f
CWQB7 QB7 VSSA 25f
CWPK0 PK0 VSSA 5f  $ park latch pairs to the core's gate pins, 50 um
CWPK1 PK1 VSSA 5f
CWPK2 PK2 VSSA 5f
CWPK3 PK3 VSSA 5f
CWPK4 PK4 VSSA 5f
CWPK5 PK5 VSSA 5f
CWPK6 PK6 VSSA 5f
CWPK7 PK7 VSSA 5f
CWPKB0 PKB0 VSSA 5f
CWPKB1 PKB1 VSSA 5f
CWPKB2 PKB2 VSSA 5f
CWPKB3 PKB3 VSSA 5f
CWPKB4 PKB4 VSSA 5f
CWPKB5 PKB5 VSSA 5f
CWPKB6 PKB6 VSSA 5f
CWPKB7 PKB7 VSSA 5f
.ends
