* LO2 of the divider testbenches, needs the parameter f2

* 0.2 V peak on each side through 50 ohm
vlo2p l2p 0 dc 0 sin(0 0.2 {f2})
vlo2n l2n 0 dc 0 sin(0 -0.2 {f2})
rlo2p l2p lo2p 50
rlo2n l2n lo2n 50
