// swaref behavioural model: VREF against temperature, supply and trim code
`include "constants.vams"
`include "disciplines.vams"

module swaref_model(vdd, vref, trim0, trim1, trim2, vss);
    inout vdd, vss;
    output vref;
    input trim0, trim1, trim2;
    electrical vdd, vref, trim0, trim1, trim2, vss;

    // Temperature axis, x = (T - tcentre) / thalf
    parameter real tcentre = 35.0;
    parameter real thalf = 35.0;
    parameter real vdd0 = 1.8;

    // Pre-regulator, VREG(T, VDD): whole core at four supplies
    parameter real vreg_0 = 0.55;
    parameter real vreg_1 = 0.0;
    parameter real vreg_2 = 0.0;
    parameter real vreg_3 = 0.0;
    parameter real vreg_line_0 = 0.0;
    parameter real vreg_line_1 = 0.0;

    // n-type stage, VREF,2TN(T, VREG): VREG forced, the load's well on VB
    parameter real vreg_forced = 0.55;
    parameter real vb_0 = 0.2;
    parameter real vb_1 = 0.0;
    parameter real vb_2 = 0.0;
    parameter real vb_3 = 0.0;
    parameter real vb_4 = 0.0;
    parameter real vb_reg_0 = 0.0;
    parameter real vb_reg_1 = 0.0;

    // p-type stage with its well at its source, VREF,2TP(T, VREG) at code 0:
    // VREG and VB forced
    parameter real vp_0 = 0.2;
    parameter real vp_1 = 0.0;
    parameter real vp_2 = 0.0;
    parameter real vp_3 = 0.0;
    parameter real vp_4 = 0.0;
    parameter real vp_reg_0 = 0.0;
    parameter real vp_reg_1 = 0.0;

    // Trim: load units of M8 and of each of the seven units from the load
    // runs, and the slope that a code adds from the p-type run at every code
    parameter real load_units = 4.0;
    parameter real weight_1 = 1.0;
    parameter real weight_2 = 1.0;
    parameter real weight_3 = 1.0;
    parameter real weight_4 = 1.0;
    parameter real weight_5 = 1.0;
    parameter real weight_6 = 1.0;
    parameter real weight_7 = 1.0;
    parameter real weight_tc_1 = 0.0;
    parameter real weight_tc_2 = 0.0;
    parameter real weight_tc_3 = 0.0;
    parameter real weight_tc_4 = 0.0;
    parameter real weight_tc_5 = 0.0;
    parameter real weight_tc_6 = 0.0;
    parameter real weight_tc_7 = 0.0;
    parameter real trim_slope_0 = 1.0;
    parameter real trim_slope_1 = 0.0;
    parameter real trim_bend = 0.0;

    // Load's body coupling C3 = dVTH/dVBS, from the same run with VB moved
    parameter real c3_0 = 0.3;
    parameter real c3_1 = 0.0;
    parameter real c3_bend = 0.0;

    // Buffer error, VREF - VCORE(T, VCORE, VDD): VCORE forced
    parameter real vcore_forced = 0.2;
    parameter real err_00 = 0.0;
    parameter real err_10 = 0.0;
    parameter real err_20 = 0.0;
    parameter real err_30 = 0.0;
    parameter real err_01 = 0.0;
    parameter real err_11 = 0.0;
    parameter real err_02 = 0.0;
    parameter real err_line_0 = 0.0;
    parameter real err_line_1 = 0.0;

    parameter real rout = 1.0e3 from (0:inf);
    parameter real logic_width = 0.01 from (0:inf);

    real x, vt, supply, vreg, vb, vp, added, code_log, slope, c3, gap, gap0, vcore, vin, vout;
    real bit0, bit1, bit2;
    real unit1, unit2, unit3, unit4, unit5, unit6, unit7;

    analog begin
        x = ($temperature - `P_CELSIUS0 - tcentre) / thalf;
        vt = `P_K * $temperature / `P_Q;
        supply = V(vdd, vss);

        // Trim pins, a one above half the supply
        bit0 = 1.0 / (1.0 + exp(-(V(trim0, vss) - 0.5 * supply) / logic_width));
        bit1 = 1.0 / (1.0 + exp(-(V(trim1, vss) - 0.5 * supply) / logic_width));
        bit2 = 1.0 / (1.0 + exp(-(V(trim2, vss) - 0.5 * supply) / logic_width));

        // Thermometer decode, code c selects units 1 to c
        unit1 = 1.0 - (1.0 - bit0) * (1.0 - bit1) * (1.0 - bit2);
        unit2 = 1.0 - (1.0 - bit1) * (1.0 - bit2);
        unit3 = 1.0 - (1.0 - bit2) * (1.0 - bit1 * bit0);
        unit4 = bit2;
        unit5 = bit2 * (1.0 - (1.0 - bit1) * (1.0 - bit0));
        unit6 = bit2 * bit1;
        unit7 = bit2 * bit1 * bit0;

        // Pre-regulator
        vreg = vreg_0 + x * (vreg_1 + x * (vreg_2 + x * vreg_3))
             + (vreg_line_0 + vreg_line_1 * x) * (supply - vdd0);

        // n-type stage
        vb = vb_0 + x * (vb_1 + x * (vb_2 + x * (vb_3 + x * vb_4)))
           + (vb_reg_0 + vb_reg_1 * x) * (vreg - vreg_forced);

        // p-type stage with its well at its source; each load unit switched in
        // lowers its output by a PTAT step. A unit's threshold offset makes its
        // weight drift with temperature.
        added = unit1 * weight_1 * exp(weight_tc_1 * x) + unit2 * weight_2 * exp(weight_tc_2 * x)
              + unit3 * weight_3 * exp(weight_tc_3 * x) + unit4 * weight_4 * exp(weight_tc_4 * x)
              + unit5 * weight_5 * exp(weight_tc_5 * x) + unit6 * weight_6 * exp(weight_tc_6 * x)
              + unit7 * weight_7 * exp(weight_tc_7 * x);
        code_log = ln(1.0 + added / load_units);
        slope = trim_slope_0 + trim_slope_1 * x;
        vp = vp_0 + x * (vp_1 + x * (vp_2 + x * (vp_3 + x * vp_4)))
           + (vp_reg_0 + vp_reg_1 * x) * (vreg - vreg_forced)
           - vt * (slope * code_log + trim_bend * code_log * code_log);

        // Body coupling: VCORE = VREF,2TP - C3 (VCORE - VB) - c3_bend (VCORE - VB)^2,
        // which is (VREF,2TP + C3 VB) / (1 + C3) when c3_bend is zero. The square
        // term is taken at the linear solution.
        c3 = c3_0 + c3_1 * x;
        gap0 = (vp - vb) / (1.0 + c3);
        gap = (vp - vb - c3_bend * gap0 * gap0) / (1.0 + c3);
        vcore = vb + gap;

        // Buffer
        vin = vcore - vcore_forced;
        vout = vcore + err_00 + x * (err_10 + x * (err_20 + x * err_30))
             + vin * (err_01 + err_11 * x) + err_02 * vin * vin
             + (err_line_0 + err_line_1 * x) * (supply - vdd0);

        I(vref, vss) <+ (V(vref, vss) - vout) / rout;
    end
endmodule
