* board: floating 50 ohm antenna source and series-coil L-match (off chip)
* Vs is the open-circuit amplitude for pav_dbm available: Vs^2/(8*50) = Pav.
* Lm was tuned at tt for the macro's input at -18 dBm. Cm is set for the drawn array, which both
* configurations simulate: on the extracted rectifier_m15 the worst corner (ss_cold) gave 13.52 %
* at 105 fF, 14.68 % at 98 fF and 15.16 % at 92 fF (signoff sim; design notes, board capacitor).
* The schematic array, about 25 fF lighter at the pins, wants about 118 fF.
* The coil's series resistance gives Q = 50 at 915 MHz.
.subckt board RFP RFN pav_dbm=-18 lm=131n cm=0.092p qcoil=50 fc=915meg
.param vs={sqrt(8*50*1e-3*pow(10, pav_dbm/10))}
Vant AP AN sin(0 {vs} {fc})
Rant AP A1 50
Lm A1 L1 {lm}
Rcoil L1 RFP {6.283185*fc*lm/qcoil}
Rret AN RFN 1m
Cm RFP RFN {cm}
* common-mode path of the balanced feed
Rcm AN 0 10meg
.ends board
