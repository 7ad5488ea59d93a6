* Phase margin of the loop gain tloop of the last AC run
* A loop with no crossing leaves pm at -1000, which fails the row.
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
let pm = -1000
let fc = -1
meas ac fc when tdb=0 fall=1
if fc > 0
  meas ac phc find tph at=fc
  let pm = 180 + phc
end
