* board: floating 50 ohm antenna source and series-coil L-match (off chip)
* Vs is the open-circuit amplitude for pav_dbm available: Vs^2/(8*50) = Pav.
* Lm was tuned at tt for the macro's input at -18 dBm. Cm lies between the best worst-corner
* value at -15 dBm for the schematic pins (118 fF, scripts/match.py balanced_cm) and for the
* drawn array, which adds about 25 fF (near 90 fF), because this board serves both.
* Both serve every corner. The coil's series resistance gives Q = 50 at 915 MHz.
.subckt board RFP RFN pav_dbm=-18 lm=131n cm=0.105p qcoil=50 fc=915meg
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
