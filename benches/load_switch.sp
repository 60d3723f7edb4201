* load_switch: on-resistance at a 1.0 V store, off leakage at 1.2 V, closing time after PG rises
* The store is the board's 100 pF behind a source; the microcontroller is 1 Mohm and 5 pF.
* PG comes from a VSTORE-level driver with 2 ns edges through 1 kohm.
X1 VSTORE VLOAD PG 0 load_switch

vsrc src 0 1.0
rsrc src VSTORE 10
cst VSTORE 0 100p
vpg pgs 0 pwl(0 0 1u 0 1.002u 1.0)
rpg pgs PG 1k
rld VLOAD 0 1meg
cld VLOAD 0 5p
* microcontroller running current for the on-resistance point
ild VLOAD 0 0

.control
set num_threads=1
save v(VSTORE) v(VLOAD) v(PG) i(vsrc)

* Each result starts at a value it cannot take here, so a measure that fails stops the run.
let ron_ohm = -1
let ioff_na = -1
let t_close_us = -1

* closing: PG rises at 1 us, the load starts discharged
tran 0.1n 2u uic
let tpg = -1
let tld = -1
meas tran tpg when v(PG)=0.5 rise=1 > /dev/null
let vratio = v(VLOAD)/v(VSTORE)
meas tran tld when vratio=0.9 rise=1 > /dev/null
if (tpg gt 0) and (tld gt tpg)
  let t_close_us = (tld - tpg)*1e6
end

* on-resistance: PG high, 10 uA drawn from VLOAD
alter vpg pwl=[ 0 1.0 1 1.0 ]
alter ild dc=10u
op
let ron_ohm = (v(VSTORE) - v(VLOAD))/(10u + v(VLOAD)/1meg)

* off leakage: PG low, store at 1.2 V, load current off; the leakage flows into the 1 Mohm
alter vpg pwl=[ 0 0 1 0 ]
alter ild dc=0
alter vsrc dc=1.2
op
let ioff_na = v(VLOAD)/1meg*1e9

if (ron_ohm lt 0) or (ioff_na lt 0) or (t_close_us lt 0)
  echo a measure failed
  quit 1
end
echo "ron_ohm = $&ron_ohm"
echo "ioff_na = $&ioff_na"
echo "t_close_us = $&t_close_us"
.endc
.end
