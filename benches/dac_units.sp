dac_units: outer DAC unit currents into a held virtual ground

.param park0=1 park1=1 park2=1 park3=1 park4=1 park5=1 park6=1 park7=1
.param data=1

* SUPPLY AND REFERENCES
* VREFP and VREFN stand in for the bias block until it exists
VDDA vdda 0 {vdd}
VREFP vrefp 0 1.2
VREFN vrefn 0 0.6

* VIRTUAL GROUND
* OTA1 holds its summing nodes at VCM
VOUTP outp 0 0.9
VOUTN outn 0 0.9

* HELD LATCH OUTPUTS
.subckt held out level=0
V1 drive 0 {level}
R1 drive out 1k
.ends

XD0 d0 held level={vdd*data}
XD1 d1 held level={vdd*data}
XD2 d2 held level={vdd*data}
XD3 d3 held level={vdd*data}
XD4 d4 held level={vdd*data}
XD5 d5 held level={vdd*data}
XD6 d6 held level={vdd*data}
XD7 d7 held level={vdd*data}
XDB0 db0 held level={vdd*(1-data)}
XDB1 db1 held level={vdd*(1-data)}
XDB2 db2 held level={vdd*(1-data)}
XDB3 db3 held level={vdd*(1-data)}
XDB4 db4 held level={vdd*(1-data)}
XDB5 db5 held level={vdd*(1-data)}
XDB6 db6 held level={vdd*(1-data)}
XDB7 db7 held level={vdd*(1-data)}
XPK0 pk0 held level={vdd*park0}
XPK1 pk1 held level={vdd*park1}
XPK2 pk2 held level={vdd*park2}
XPK3 pk3 held level={vdd*park3}
XPK4 pk4 held level={vdd*park4}
XPK5 pk5 held level={vdd*park5}
XPK6 pk6 held level={vdd*park6}
XPK7 pk7 held level={vdd*park7}
XPKB0 pkb0 held level={vdd*(1-park0)}
XPKB1 pkb1 held level={vdd*(1-park1)}
XPKB2 pkb2 held level={vdd*(1-park2)}
XPKB3 pkb3 held level={vdd*(1-park3)}
XPKB4 pkb4 held level={vdd*(1-park4)}
XPKB5 pkb5 held level={vdd*(1-park5)}
XPKB6 pkb6 held level={vdd*(1-park6)}
XPKB7 pkb7 held level={vdd*(1-park7)}

* DEVICE UNDER TEST
XDUT d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7
+ pk0 pk1 pk2 pk3 pk4 pk5 pk6 pk7 pkb0 pkb1 pkb2 pkb3 pkb4 pkb5 pkb6 pkb7
+ vrefp vrefn outp outn vdda 0 dac_core

.control
let unit = vector(8) * 0
let step = vector(2) * 0

* EACH UNIT ALONE
* Every other unit is parked, so only the unit under test reaches the summing nodes.
let u = 0
while u < 8
  let k = 0
  while k < 8
    if k = u
      alterparam park$&k = 0
    else
      alterparam park$&k = 1
    end
    let k = k + 1
  end
  let d = 0
  while d < 2
    alterparam data = $&d
    reset
    op
    let step[d] = i(voutn) - i(voutp)
    let d = d + 1
  end
  let unit[u] = (step[1] - step[0]) / 4
  let u = u + 1
end

* FIGURES
let mean_unit = mean(unit)
let spread = 100 * stddev(unit) / mean_unit
let unit_ua = 1e6 * mean_unit
if mean_unit < 1e-6
  echo error: unit current $&mean_unit is below 1 uA
  quit 1
end
print unit
echo "spread_pct = $&spread"
echo "unit_ua = $&unit_ua"
.endc
.end
