// ----------------------------------------------------------------------------
// chitre.va    Behavioural model of the Chitre detector
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module chitre_model(vdd, vss, vbat, vref, i0, i1, i2, j0, j1, j2, rng, vout);
    inout vdd, vss, vbat, vref, i0, i1, i2, j0, j1, j2, rng, vout;
    electrical vdd, vss, vbat, vref, i0, i1, i2, j0, j1, j2, rng, vout;

    // FVS reference
    parameter real fvs_gain       = 1.0;
    parameter real fvs_offset     = 0.0;
    parameter real vref_load      = 30e6 from (0:inf);

    // divider, one set a range
    parameter real ratio_high     = 1.0/9.0 from (0:1);
    parameter real ratio_low      = 2.0/9.0 from (0:1);
    parameter real vcoef_high     = 0.0;
    parameter real vcoef_low      = 0.0;
    parameter real leak_high      = 0.0;
    parameter real leak_low       = 0.0;
    parameter real divider_total  = 108e6 from (0:inf);

    // comparator, polynomials in VFVS about 0.3 V
    parameter real offset0        = 0.0;
    parameter real offset1        = 0.0;
    parameter real offset2        = 0.0;
    parameter real hyst0          = 3.5e-3 from (0:inf);
    parameter real hyst1          = 0.0;
    parameter real hyst2          = 0.0;

    // output
    parameter real decision_width = 0.1e-3 from (0:inf);
    parameter real state_gain     = 10.0 from (0:inf);
    parameter real out_res        = 1e6 from (0:inf);
    parameter real out_cap        = 1e-12 from (0:inf);

    real supply, coarse, fine, high, code_vfvs, vfvs;
    real ratio, vcoef, tap_res, tap;
    real common, offset, hyst, state, overdrive, target;

    analog begin
        supply = V(vdd, vss);

        // code pins
        coarse = 1.0 + (V(i0, vss) > 0.5 * supply ? 1 : 0)
                     + (V(i1, vss) > 0.5 * supply ? 2 : 0)
                     + (V(i2, vss) > 0.5 * supply ? 4 : 0);
        fine   =       (V(j0, vss) > 0.5 * supply ? 1 : 0)
                     + (V(j1, vss) > 0.5 * supply ? 2 : 0)
                     + (V(j2, vss) > 0.5 * supply ? 4 : 0);
        high   =       (V(rng, vss) > 0.5 * supply ? 1 : 0);

        // reference
        code_vfvs = (coarse + 2.0 - fine / 8.0) / 12.0;
        vfvs = fvs_gain * code_vfvs * V(vref, vss) + fvs_offset;
        I(vref, vss) <+ V(vref, vss) / vref_load;

        // divider tap
        // The off range switch leaks into the tap, which is modelled as a
        // current drawn through the tap's Thevenin resistance.
        ratio   = high > 0.5 ? ratio_high : ratio_low;
        vcoef   = high > 0.5 ? vcoef_high : vcoef_low;
        tap_res = ratio * (1.0 - ratio) * divider_total;
        tap = ratio * V(vbat, vss) * (1.0 + vcoef * V(vbat, vss))
              - (high > 0.5 ? leak_high : leak_low) * tap_res;
        I(vbat, vss) <+ V(vbat, vss) / divider_total;

        // comparator with hysteresis fed back from VOUT
        common = vfvs - 0.3;
        offset = offset0 + offset1 * common + offset2 * common * common;
        hyst   = hyst0 + hyst1 * common + hyst2 * common * common;
        // Arguments are clipped because tanh overflows to NaN in the
        // compiled model far from the solution.
        state  = tanh(min(max(state_gain * (V(vout, vss) / supply - 0.5), -20.0), 20.0));
        overdrive = tap - vfvs - offset + 0.5 * hyst * state;

        // output
        target = 0.5 * supply * (1.0 + tanh(min(max(overdrive / decision_width, -20.0), 20.0)));
        I(vout, vss) <+ (V(vout, vss) - target) / out_res;
        I(vout, vss) <+ out_cap * ddt(V(vout, vss));
    end
endmodule
