* indfold coil model

* Lumped coil: series R for Q = 10 at 2.44 GHz at every temperature, footprint capacitance to VSS.
* l in henry, cfoot split between both ends
.subckt coil a b vss l=4n q=10 f0=2.44e9 cfoot=60f
lcoil a mid {l}
rcoil mid b {2*3.14159265*f0*l/q} tc1=0 tc2=0
cfoota a vss {cfoot/2}
cfootb b vss {cfoot/2}
.ends coil
