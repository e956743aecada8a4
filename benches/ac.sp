* ac: closed-loop gain of line_driver as a unity-gain buffer into the load, at each ibias
* fb_n and fb_p are joined to vout, and vin carries the AC signal on vmid. f3db_mhz is the first
* frequency at which the gain is 3 dB below its value at 100 kHz, and peak_db is the greatest gain
* above that value, 0 when there is none. A gain that stays within 3 dB up to 10 GHz fails the
* meas of f3db, and with it the run, so no bandwidth is printed for it.
.param ibias_ua=7.5
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vin vin 0 dc {vdd/2} ac 1
Vib vib 0 {vdd}
Iib vib ibias {ibias_ua*1u}
Xdut vdd 0 vin vout vout vout vmid ibias line_driver
Rload vout vmid {rload}
Cload vout vmid {cload}

.control
foreach ib 5.6 7.5 9.4
  alterparam ibias_ua = $ib
  reset
  ac dec 100 100k 10g
  let gain_db = db(v(vout) / v(vin))
  let start_db = gain_db[0]
  let edge_db = start_db - 3
  meas ac f3db when gain_db = edge_db fall = 1
  let f3db_mhz = f3db / 1e6
  let peak_db = vecmax(gain_db) - start_db
  echo "point: ibias $ib uA"
  print f3db_mhz peak_db
end
.endc
.end
