// hopcoil_vco behavioural model

`include "disciplines.vams"
`include "constants.vams"

// Tables of the tune bench on the extraction give the frequency, swing
// and core current. Phase noise, start-up (the outputs swing in full
// from the first time point), amplitude dynamics, the bank's settling
// after a band change, the clock buffer's delay and any dependence on
// vdd or temperature within a corner are left out. The band and vtune
// pins draw no current, and vdd_buf feeds only the load on clk.
module hopcoil_vco(vdd, vdd_buf, vss, vtune, band3, band2, band1, band0, outp, outn, clk);
    inout vdd, vdd_buf, vss, vtune, band3, band2, band1, band0, outp, outn, clk;
    electrical vdd, vdd_buf, vss, vtune, band3, band2, band1, band0, outp, outn, clk;
    electrical phase;

`include "hopcoil_vco_tables.vams"

    // Pick the corner by its name in the specification
    parameter string corner = "tt";
    parameter real clk_resistance = 100 from (0:inf);

    integer index, code;
    real half, tune, f, swing, current, wave, high;

    // Interpolate linearly between the tabulated points of vtune
    //
    // Beyond the ends the end values hold, since the bench measured
    // nothing there.
    analog function real between;
        input v, low, middle, top;
        real v, low, middle, top;
        begin
            if (v <= `HOPCOIL_VTUNE_LOW)
                between = low;
            else if (v < `HOPCOIL_VTUNE_CAL)
                between = low + (middle - low) * (v - `HOPCOIL_VTUNE_LOW) / (`HOPCOIL_VTUNE_CAL - `HOPCOIL_VTUNE_LOW);
            else if (v < `HOPCOIL_VTUNE_HIGH)
                between = middle + (top - middle) * (v - `HOPCOIL_VTUNE_CAL) / (`HOPCOIL_VTUNE_HIGH - `HOPCOIL_VTUNE_CAL);
            else
                between = top;
        end
    endfunction

    analog begin
        // Refuse a corner that the tables lack
        //
        // The check is made here, because OpenVAF accepts only the first
        // name of a from list on a string parameter.
        index = `HOPCOIL_CORNER_INDEX(corner);
        if (index < 0)
            $fatal(1, "hopcoil_vco: corner '%s' is not in the tables", corner);

        // Read the band code against vdd/2
        half = V(vdd, vss) / 2;
        code = (V(band3, vss) > half ? 8 : 0) + (V(band2, vss) > half ? 4 : 0)
            + (V(band1, vss) > half ? 2 : 0) + (V(band0, vss) > half ? 1 : 0);

        // Look up the band at vtune
        tune = V(vtune, vss);
        f = 1e9 * between(tune, hopcoil_f_ghz(index, code, 0), hopcoil_f_ghz(index, code, 1),
            hopcoil_f_ghz(index, code, 2));
        swing = between(tune, hopcoil_swing_vpk(index, code, 0), hopcoil_swing_vpk(index, code, 1),
            hopcoil_swing_vpk(index, code, 2));
        current = 1e-3 * between(tune, hopcoil_idd_ma(index, code, 0), hopcoil_idd_ma(index, code, 1),
            hopcoil_idd_ma(index, code, 2));

        // Integrate the phase in cycles
        V(phase) <+ idt(f, 0);
        wave = sin(2 * `M_PI * V(phase));
        $bound_step(0.02 / f);

        // Swing the tank nodes about vdd
        V(outp, vdd) <+ 0.5 * swing * wave;
        V(outn, vdd) <+ -0.5 * swing * wave;

        // Draw the core current
        I(vdd, vss) <+ current;

        // Switch clk between vdd_buf and vss
        //
        // The tanh turns the sine into edges of about 2% of a period, so
        // the time step stays near the bound above rather than shrinking
        // to a hard edge.
        high = 0.5 * (1 + tanh(20 * wave));
        I(vdd_buf, clk) <+ high * V(vdd_buf, clk) / clk_resistance;
        I(clk, vss) <+ (1 - high) * V(clk, vss) / clk_resistance;
    end
endmodule
