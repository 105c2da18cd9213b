// cavity_tracker averaged model

`include "constants.vams"
`include "disciplines.vams"

`define SMAX(a, b, e) (0.5*((a) + (b) + sqrt(((a) - (b))*((a) - (b)) + (e)*(e))))
`define SMIN(a, b, e) (0.5*((a) + (b) - sqrt(((a) - (b))*((a) - (b)) + (e)*(e))))

module cavity_tracker_avg(vdd, vss, env, en_sw, vout, fsw_mhz, ripple_mv);
    inout vdd, vss, env, en_sw, vout;
    output fsw_mhz, ripple_mv;
    electrical vdd, vss, env, en_sw, vout, fsw_mhz, ripple_mv;
    electrical amp, ilx;

    // inductor and output
    parameter real l_ind = 1e-6 from (0:inf);          // H
    parameter real r_ind = 1.571 from [0:inf);         // ohm
    parameter real c_out = 5e-12 from [0:inf);         // F
    parameter real r_fb = 8e3 from (0:inf);            // ohm, output divider to vss
    parameter real r_env = 8e3 from (0:inf);           // ohm, env divider to vss

    // op-amp at quiescent (idle) and tracking bias
    parameter real iq_idle = 1e-3 from [0:inf);        // A, whole op-amp at zero output current
    parameter real iq_track = 3e-3 from [0:inf);       // A
    parameter real iqo_idle = 0.5e-3 from (0:inf);     // A, class-AB output stage alone
    parameter real iqo_track = 1.5e-3 from (0:inf);    // A
    parameter real fc_idle = 100e6 from (0:inf);       // Hz, loop crossover
    parameter real fc_track = 200e6 from (0:inf);      // Hz
    parameter real leq_idle = 40e-9 from (0:inf);      // H, closed-loop output inductance
    parameter real leq_track = 15e-9 from (0:inf);     // H
    parameter real ilim_idle = 50e-3 from (0:inf);     // A, sourced or sunk
    parameter real ilim_track = 80e-3 from (0:inf);    // A
    parameter real a0 = 1e4 from (1:inf);              // DC loop gain

    // bias currents of every other block
    parameter real i_bias = 0.5e-3 from [0:inf);       // A

    // power stage and dead-time buffer
    parameter real r_p = 1.0 from [0:inf);             // ohm, PMOS on
    parameter real r_n = 0.5 from [0:inf);             // ohm, NMOS on
    parameter real e_sw0 = 200e-12 from [0:inf);       // J per cycle at zero current
    parameter real e_sw1 = 2e-9;                       // J per cycle per A of inductor current
    parameter real v_diode = 0.8 from [0:inf);         // V, body diode
    parameter real t_diode = 1.2e-9 from [0:inf);      // s per cycle, both edges
    parameter real t_diode_rise = 0.9e-9 from [0:inf); // s, before the PMOS turns on

    // hysteretic loop, in op-amp output current
    parameter real i_th_hi = 3e-3;                     // A, PMOS turns on above it
    parameter real i_th_lo = -3e-3;                    // A, PMOS turns off below it
    parameter real t_on = 6e-9 from [0:inf);           // s, threshold to sw rising
    parameter real t_off = 6e-9 from [0:inf);          // s, threshold to sw falling
    parameter real f_avg = 20e6 from (0:inf);          // Hz, averaged current loop
    parameter real r_damp = 450 from (0:inf);          // ohm, idle damper

    // logic input
    parameter real v_th = 0.6;                         // V, en_sw threshold

    // integral of the class-AB PMOS current over the output current
    analog function real class_ab;
        input x, c;
        real x, c, radical;
        begin
            radical = sqrt(x*x + 4*c*c);
            class_ab = x*x/4 + 0.5*(0.5*x*radical + 2*c*c*ln(x + radical));
        end
    endfunction

    real on, wc, leq, rout, ilim, iq, iqo, lo, hi;
    real il, vo, vd, iop_lin, iop, up, dn, di, fsw, imean, amp_a;
    real isrc, isnk, reff, vloss, duty, vswa;

    analog begin
        // bias level and switcher follow en_sw
        on = 0.5*(1 + tanh((V(en_sw, vss) - v_th)/0.02));
        wc = `M_TWO_PI*(fc_idle + on*(fc_track - fc_idle));
        leq = leq_idle + on*(leq_track - leq_idle);
        ilim = ilim_idle + on*(ilim_track - ilim_idle);
        iq = iq_idle + on*(iq_track - iq_idle);
        iqo = iqo_idle + on*(iqo_track - iqo_idle);
        rout = leq*wc;

        // integrate the error at the loop crossover
        I(amp, vss) <+ ddt(V(amp, vss))/wc - V(env, vout) + V(amp, vout)/a0;

        // drive the output through rout up to the current limit
        iop_lin = V(amp, vout)/rout;
        iop = ilim*tanh(iop_lin/ilim);

        // inductor slopes, ripple and switching frequency
        il = V(ilx, vss);
        vo = `SMAX(V(vout, vss), 0.05, 0.01);
        vd = `SMAX(V(vdd, vss), 0.5, 0.01);
        reff = r_p*vo/vd + r_n*(1 - vo/vd);
        up = `SMAX(vd - vo - (r_p + r_ind)*il, 0.05, 0.01)/l_ind;
        dn = `SMAX(vo + (r_n + r_ind)*il, 0.05, 0.01)/l_ind;
        // The inductor falls faster while the body diode holds sw below vss before the PMOS turns on.
        di = (i_th_hi - i_th_lo) + t_on*dn + t_off*up + v_diode*t_diode_rise/l_ind;
        fsw = 1/(di/up + di/dn);
        imean = 0.5*(i_th_hi + i_th_lo) + 0.5*(t_on*dn + v_diode*t_diode_rise/l_ind - t_off*up);

        // class-AB output, PMOS current i/2 + sqrt(i^2/4 + iqo^2), averaged over the ripple triangle
        amp_a = on*0.5*di + 1e-6;
        lo = iop - amp_a;
        hi = iop + amp_a;
        isrc = (class_ab(hi, iqo) - class_ab(lo, iqo))/(hi - lo);
        isnk = isrc - iop;
        I(vdd, vout) <+ isrc;
        I(vout, vss) <+ isnk;
        I(vdd, vss) <+ iq - iqo + i_bias;

        // averaged switch, body diode drop and duty from the current loop
        vloss = fsw*v_diode*t_diode;
        duty = (vo + (reff + r_ind)*il + vloss + `M_TWO_PI*f_avg*l_ind*(iop - imean))/vd;
        duty = `SMIN(`SMAX(duty, 0, 1e-3), 1, 1e-3);
        vswa = on*(duty*vd - reff*il - vloss) + (1 - on)*(V(vout, vss) - r_damp*il);
        I(vdd, vss) <+ on*duty*il;

        // switching energy and ripple conduction, from vdd
        I(vdd, vss) <+ on*(fsw*(e_sw0 + e_sw1*il) + (reff + r_ind)*di*di/12)/vd;

        // inductor current as a state, in A on ilx
        I(ilx, vss) <+ l_ind*ddt(il) - (vswa - V(vout, vss) - r_ind*il);
        I(vout, vss) <+ -il;

        // output capacitor and dividers
        I(vout, vss) <+ c_out*ddt(V(vout, vss)) + V(vout, vss)/r_fb;
        I(env, vss) <+ V(env, vss)/r_env;

        // monitors, the ripple from the output inductance
        V(fsw_mhz, vss) <+ on*fsw*1e-6;
        V(ripple_mv, vss) <+ on*1e3*leq/l_ind*sqrt(`SMAX(vo*(vd - vo), 0, 1e-3));
    end
endmodule
