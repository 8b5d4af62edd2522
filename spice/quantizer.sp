* Flash quantizer: ladder from VREFP to VREFN and seven comparators

.subckt quantizer INP INN CK VREFP VREFN D1 D2 D3 D4 D5 D6 D7 IB1 IB2 IB3 IB4 IB5 IB6 IB7 VDDA VSSA
Xladder VREFP T11 T10 T09 T08 T07 VREFN VSSA ladder

* COMPARATORS, threshold 0.2 (k - 4) V
X1 INP INN VREFN VREFP CK D1 QB1 IB1 VDDA VSSA comparator
X2 INP INN T07 T11 CK D2 QB2 IB2 VDDA VSSA comparator
X3 INP INN T08 T10 CK D3 QB3 IB3 VDDA VSSA comparator
X4 INP INN T09 T09 CK D4 QB4 IB4 VDDA VSSA comparator
X5 INP INN T10 T08 CK D5 QB5 IB5 VDDA VSSA comparator
X6 INP INN T11 T07 CK D6 QB6 IB6 VDDA VSSA comparator
X7 INP INN VREFP VREFN CK D7 QB7 IB7 VDDA VSSA comparator

* WIRES
CWINP INP VSSA 20f  $ wire estimate, input bus along seven comparators
CWINN INN VSSA 20f  $ wire estimate
.ends
