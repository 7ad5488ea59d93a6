// indfold receiver behavioural model

`include "disciplines.vams"
`include "constants.vams"

module indfold(rfin, loip, loin, loqp, loqn, ifip, ifin, ifqp, ifqn, vdd, vss);
    inout rfin, loip, loin, loqp, loqn, ifip, ifin, ifqp, ifqn, vdd, vss;
    electrical rfin, loip, loin, loqp, loqn, ifip, ifin, ifqp, ifqn, vdd, vss;
    electrical fi, fq, nr, nl, il, by, bz;

    // input as a series resonator to vss
    parameter real rin = 50 from (0:inf);
    parameter real lin = 8e-9 from (0:inf);
    parameter real cin = 0.53e-12 from (0:inf);

    // LNA from the RF pin to the RF pair's gate: a band-pass of peak gain a_lna, centre f_lna and
    // quality q_lna, after a tanh of pin amplitude scale vsat_lna
    parameter real a_lna = 10 from (0:inf);
    parameter real f_lna = 2.44e9 from (0:inf);
    parameter real q_lna = 3 from (0:inf);
    parameter real vsat_lna = 1 from (0:inf);

    // RF pair compression, as the gate amplitude scale of a tanh
    parameter real vsat = 0.3 from (0:inf);

    // LO limiter slope at the LO pins, and each LO pin's capacitance
    parameter real vlo = 0.1 from (0:inf);
    parameter real clo = 0 from [0:inf);

    // mixer transconductance gain, from the limited gate voltage to the differential IF
    parameter real g_mix = 3 from (0:inf);

    // IF pole, output resistance and common mode
    parameter real f_if = 300e6 from (0:inf);
    parameter real rout = 200 from (0:inf);
    parameter real vcm = 0.6;

    // supply current
    parameter real idd = 0 from [0:inf);

    real v_pin, v_gate, v_rf, lo_i, lo_q, tau, w_lna;

    analog begin
        tau = 1 / (`M_TWO_PI * f_if);
        w_lna = `M_TWO_PI * f_lna;

        // RF input: rin, lin and cin in series to vss; the voltage of il is the coil current
        I(rfin, nr) <+ V(rfin, nr) / rin;
        I(nr, nl) <+ V(il);
        I(il) <+ lin * ddt(V(il)) - V(nr, nl);
        I(nl, vss) <+ cin * ddt(V(nl, vss));

        // LNA: compression, then the band-pass on the states by and bz, scaled by the centre
        v_pin = vsat_lna * tanh(V(rfin, vss) / vsat_lna);
        I(by) <+ ddt(V(by)) / w_lna + V(by) / q_lna + V(bz) - v_pin / q_lna;
        I(bz) <+ ddt(V(bz)) / w_lna - V(by);
        v_gate = a_lna * V(by);

        // RF pair's compression
        v_rf = vsat * tanh(v_gate / vsat);

        // LO pins: capacitive load and a smooth limiter on each pair's difference
        I(loip, vss) <+ clo * ddt(V(loip, vss));
        I(loin, vss) <+ clo * ddt(V(loin, vss));
        I(loqp, vss) <+ clo * ddt(V(loqp, vss));
        I(loqn, vss) <+ clo * ddt(V(loqn, vss));
        lo_i = tanh(V(loip, loin) / vlo);
        lo_q = tanh(V(loqp, loqn) / vlo);

        // mixing into the IF pole, one internal node per output pair
        I(fi) <+ V(fi) - g_mix * v_rf * lo_i;
        I(fi) <+ ddt(tau * V(fi));
        I(fq) <+ V(fq) - g_mix * v_rf * lo_q;
        I(fq) <+ ddt(tau * V(fq));

        // source-follower outputs about the common mode
        I(ifip, vss) <+ (V(ifip, vss) - vcm - V(fi) / 2) / rout;
        I(ifin, vss) <+ (V(ifin, vss) - vcm + V(fi) / 2) / rout;
        I(ifqp, vss) <+ (V(ifqp, vss) - vcm - V(fq) / 2) / rout;
        I(ifqn, vss) <+ (V(ifqn, vss) - vcm + V(fq) / 2) / rout;

        // supply
        I(vdd, vss) <+ idd;
    end
endmodule
