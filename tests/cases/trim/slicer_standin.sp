* Stand-in slicer with a known trim law

* The threshold is gain_positive mV a code above zero, plus jump_mv from code 16 on, and
* gain_negative mV a code below. The StrongARM outputs split through RC filters of
* tau_positive or tau_negative by sign, so each side crosses vdd/2 0.693 tau after the clock.
.subckt slicer inp inn clk q qb trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 vdd vss
Bmagnitude magnitude vss v = (v(trim_0) + 2*v(trim_1) + 4*v(trim_2) + 8*v(trim_3) + 16*v(trim_4)) / v(vdd)
Bthreshold threshold vss v = v(trim_5) > v(vdd)/2 ? -{gain_negative * 1e-3} * v(magnitude)
+ : {gain_positive * 1e-3} * v(magnitude) + (v(magnitude) > 15.5 ? {jump_mv * 1e-3} : 0)
Bnextp nextp vss v = v(clk) > v(vdd)/2 ? (v(inp) - v(inn) > v(threshold) ? v(vdd) : 0) : v(vdd)
Bnextn nextn vss v = v(clk) > v(vdd)/2 ? (v(inp) - v(inn) > v(threshold) ? 0 : v(vdd)) : v(vdd)
Rfastp nextp fastp 1k
Cfastp fastp vss {tau_positive * 1e-3}
Rfastn nextn fastn 1k
Cfastn fastn vss {tau_positive * 1e-3}
Rslowp nextp slowp 1k
Cslowp slowp vss {tau_negative * 1e-3}
Rslown nextn slown 1k
Cslown slown vss {tau_negative * 1e-3}
Boutp outp vss v = v(trim_5) > v(vdd)/2 ? v(slowp) : v(fastp)
Boutn outn vss v = v(trim_5) > v(vdd)/2 ? v(slown) : v(fastn)
Rq outp q 1k
Rqb outn qb 1k
.ends slicer
