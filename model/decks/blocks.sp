indfold model characterisation, receiver blocks in small signal

.include $ROOT/circuits/indfold.spice

* supply
vdd vdd 0 {vdd}

* RF source, 50 ohm at 0 V DC
* The small-signal runs drive vrf; the transient drives the stepped tone in series with it, whose EMF
* is emf_small until 6 ns and emf_large from 6.2 ns.
vrf rfs rftone dc 0 ac 0
vemf emf 0 pwl(0 {emf_small} 6n {emf_small} 6.2n {emf_large})
remf emf 0 1meg
brf rftone 0 v = v(emf) * sin(2 * pi * 2.44e9 * time)
rsrc rfs rfin 50

* LO pins through 50 ohm at mid-supply
vlip lip 0 dc {vdd/2} ac 0
vlin lin 0 dc {vdd/2} ac 0
vlqp lqp 0 dc {vdd/2} ac 0
vlqn lqn 0 dc {vdd/2} ac 0
rlip lip loip 50
rlin lin loin 50
rlqp lqp loqp 50
rlqn lqn loqn 50

* receiver, the I gates steered apart about the bias cell's level by vsteer
xdut rfin loip loin loqp loqn ifip ifin ifqp ifqn vbip vbin vbqp vbqn vbsw vsense vsense vdd vdd vdd 0 indfold_core
vsteer steer 0 dc 0
ehip vbip vbsw steer 0 -0.5
ehin vbin vbsw steer 0 0.5
vhqp vbqp vbsw dc 0
vhqn vbqn vbsw dc 0

* test currents into the I quad's IF nodes and the I output, idle until their run
* The IF node current enters iflip and leaves iflin, so that the IF level loop, which senses the
* common mode, does not answer it.
iifnode 0 xdut.iflip dc 0 ac 0
iifreturn xdut.iflin 0 dc 0 ac 0
iifout 0 ifip dc 0 ac 0

* IF loads
cip ifip 0 2p
cin ifin 0 2p
cqp ifqp 0 2p
cqn ifqn 0 2p

.option method=trap reltol=1e-4
.control
* Supply current and the switch gate bias
op
let idd = -i(vdd)
let vbsw = v(vbsw)
let im1 = @n.xdut.xlna.xm1.nsg13_lv_nmos[ids] + @n.xdut.xlna.xmbias.nsg13_lv_nmos[ids]
echo "op $&idd $&vbsw $&im1" > blocks.txt

* Input impedance and LNA gain to the RF pair's gate at 2.40, 2.44 and 2.48 GHz
alter @vrf[acmag] = 1
ac lin 3 2.40e9 2.48e9
let iin = (v(rfs) - v(rfin)) / 50
let zin = v(rfin) / iin
let gate = v(xdut.xcore.g3) / v(rfin)
let zlow_re = real(zin[0])
let zlow_im = imag(zin[0])
let zmid_re = real(zin[1])
let zmid_im = imag(zin[1])
let zhigh_re = real(zin[2])
let zhigh_im = imag(zin[2])
let gate_low = mag(gate[0])
let gate_mid = mag(gate[1])
let gate_high = mag(gate[2])
echo "zin $&zlow_re $&zlow_im $&zmid_re $&zmid_im $&zhigh_re $&zhigh_im" >> blocks.txt
echo "gate $&gate_low $&gate_mid $&gate_high" >> blocks.txt

* LO pin admittance and coupling ratio at 2.42 GHz
alter @vrf[acmag] = 0
alter @vlip[acmag] = 1
ac lin 1 2.42e9 2.42e9
let ilo = (v(lip) - v(loip)) / 50
let ylo = ilo / v(loip)
let coupling = v(xdut.xcore.gip) / v(loip)
let ylo_re = real(ylo)
let ylo_im = imag(ylo)
let coupling_mag = mag(coupling)
echo "lo $&ylo_re $&ylo_im $&coupling_mag" >> blocks.txt

* IF node impedance at 20 MHz, half the differential one
alter @vlip[acmag] = 0
alter @iifnode[acmag] = 1
alter @iifreturn[acmag] = 1
ac lin 1 20e6 20e6
let zif = (v(xdut.iflip) - v(xdut.iflin)) / 2
let zif_re = real(zif)
let zif_im = imag(zif)
echo "ifnode $&zif_re $&zif_im" >> blocks.txt

* Follower output impedance at 1 MHz
alter @iifnode[acmag] = 0
alter @iifreturn[acmag] = 0
alter @iifout[acmag] = 1
ac lin 1 1e6 1e6
let zout_re = real(v(ifip))
let zout_im = imag(v(ifip))
echo "ifout $&zout_re $&zout_im" >> blocks.txt

* I quad steering of the RF current against the gate difference, at 2.44 GHz
alter @iifout[acmag] = 0
alter @vrf[acmag] = 1
foreach difference -1 -0.95 -0.9 -0.85 -0.8 -0.75 -0.7 -0.65 -0.6 -0.55 -0.5 -0.45 -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1
  alter @vsteer[dc] = $difference
  ac lin 1 2.44e9 2.44e9
  let steer = v(xdut.iflip) - v(xdut.iflin)
  let steer_re = real(steer)
  let steer_im = imag(steer)
  echo "$difference $&steer_re $&steer_im" >> blocks_steer.txt
end

* LNA compression, held receiver, RF tone at two levels
tran 2p 12n 0 10p
echo "tstop 12e-9" > blocks_stop.txt
* Write 15 digits, so two close time steps never print as one time
set numdgt=15
wrdata blocks_lna.txt v(rfin) v(xdut.xcore.g3)
.endc
.end
