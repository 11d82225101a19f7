`include "disciplines.vams"

module arosc(vin, vdd18, vout, gnd);
    inout vin, vdd18, vout, gnd;
    electrical vin, vdd18, vout, gnd;

    parameter real ratio = 0.5 from (0:1);
    parameter real rt = 0.3 from (0:inf);
    parameter real cf = 2e-6 from (0:inf);
    parameter real co = 100e-9 from (0:inf);
    parameter real esr_o = 50e-3 from [0:inf);
    parameter real tc = 2e-6 from (0:inf);
    parameter real tdead = 0 from [0:inf);
    parameter real istandby = 0 from [0:inf);
    parameter real istandby18 = 0 from [0:inf);

    real lambda, alpha, tau, x, rdead, rout, iout;

    analog begin
        // closed form of Converter topologies for power distribution in the SLHC trackers, section SCCs with M=0.5: analysis
        lambda = co / cf;
        alpha = esr_o / rt;
        tau = (1 + alpha) * rt * co * cf / (co + cf);
        x = tc / (4 * tau);
        rout = rt * (1 + pow(lambda / (1 + lambda), 2) * (1 + alpha) * (x / tanh(x) - 1));

        // CO alone carries the load for tdead at each of the two edges per period. The term counts
        // the shorter conduction, the larger charge-sharing step that follows and the ESR loss.
        rdead = 2 * tdead / tc * (1 + alpha) * rt + (lambda * tdead + tdead * tdead / tc) / ((1 + lambda) * co);

        // output behind R_OUT, input draws its share plus the standby currents
        iout = (ratio * V(vin, gnd) - V(vout, gnd)) / (rout + rdead);
        I(vout, gnd) <+ -iout;
        I(vin, gnd) <+ ratio * iout + istandby;
        I(vdd18, gnd) <+ istandby18;
    end
endmodule
