* Phase margin of the loop gain tloop of the last AC run
.control
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
let dc_gain_db = tdb[0]
let fc = -1
let phc = 0
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
let pm = 180 + phc
let fc_mhz = fc/1e6
echo "loop_dc_gain_db = $&dc_gain_db"
echo "loop_fc_mhz = $&fc_mhz"

* Print the margin only for a crossing with 20 dB of loop gain below it
if fc > 0
  if dc_gain_db > 20
    echo "pm_deg = $&pm"
  end
end
.endc
