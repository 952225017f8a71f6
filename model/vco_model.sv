// Real-number model of the VCO core at one corner, from the tank's parts as the block runs see them.
// The passive tank is seen from the pair's tap: the shorted line behind the bank's rail segment on
// one side, the varactor and the buffer behind theirs on the other. At a given swing the frequency
// is where that admittance's susceptance cancels the pair's capacitance, and the swing is where the
// pair's large-signal conductance cancels the tank's (its describing function), so both are solved
// together. All quantities are differential. vco_params.svh holds one corner's tables from the fit.
module vco_model (
    input  logic [2:0] band,
    input  logic [1:0] tail,
    input  real        vtune,
    output real        frequency_hz,
    output real        amplitude_v
);

    localparam int MAX_POINTS = 32;
    localparam real PI = 3.14159265358979;

    // rail segments, from the line's end
    localparam int BANK_RAIL = 0;
    localparam int PAIR_RAIL = 1;
    localparam int VARACTOR_RAIL = 2;
    localparam int BUFFER_RAIL = 3;

    // tables against frequency
    real frequency_grid [0:MAX_POINTS-1];
    real line_l [0:MAX_POINTS-1];
    real line_r [0:MAX_POINTS-1];
    real rail_l [0:3][0:MAX_POINTS-1];
    real rail_r [0:3][0:MAX_POINTS-1];
    real rail_c [0:3][0:MAX_POINTS-1];
    real bank_c [0:7][0:MAX_POINTS-1];
    real bank_g [0:7][0:MAX_POINTS-1];
    real tune_grid [0:MAX_POINTS-1];
    real varactor_c [0:MAX_POINTS-1][0:MAX_POINTS-1];
    real varactor_g [0:MAX_POINTS-1][0:MAX_POINTS-1];
    real buffer_c [0:MAX_POINTS-1];
    real buffer_g [0:MAX_POINTS-1];

    // varactor against swing, as ratios to the smallest one
    real amplitude_grid [0:MAX_POINTS-1];
    real varactor_kc [0:MAX_POINTS-1][0:MAX_POINTS-1];
    real varactor_kg [0:MAX_POINTS-1][0:MAX_POINTS-1];

    // pair against tail code, drive frequency and swing
    real drive_grid [0:MAX_POINTS-1];
    real pair_c [0:3][0:MAX_POINTS-1][0:MAX_POINTS-1];
    real pair_g [0:3][0:MAX_POINTS-1][0:MAX_POINTS-1];

    logic loaded = 1'b0;

    `include "vco_params.svh"

    // interpolation
    function automatic int segment_of(input real x, input int count, input int grid);
        int k;
        for (k = 0; k < count - 2; k++) begin
            if (grid == 0 && x < frequency_grid[k + 1]) return k;
            if (grid == 1 && x < tune_grid[k + 1]) return k;
            if (grid == 2 && x < amplitude_grid[k + 1]) return k;
            if (grid == 3 && x < drive_grid[k + 1]) return k;
        end
        return count - 2;
    endfunction

    function automatic real weight_of(input real x, input int k, input int grid);
        if (grid == 0) return (x - frequency_grid[k]) / (frequency_grid[k + 1] - frequency_grid[k]);
        if (grid == 1) return (x - tune_grid[k]) / (tune_grid[k + 1] - tune_grid[k]);
        if (grid == 2) return (x - amplitude_grid[k]) / (amplitude_grid[k + 1] - amplitude_grid[k]);
        return (x - drive_grid[k]) / (drive_grid[k + 1] - drive_grid[k]);
    endfunction

    // complex arithmetic on (real, imaginary) pairs
    task automatic invert(input real re, input real im, output real out_re, output real out_im);
        real magnitude;
        magnitude = re * re + im * im;
        out_re = re / magnitude;
        out_im = -im / magnitude;
    endtask

    // admittance y behind a series impedance z: 1 / (z + 1/y)
    task automatic behind(input real z_re, input real z_im, input real y_re, input real y_im,
                          output real out_re, output real out_im);
        real inverse_re, inverse_im;
        invert(y_re, y_im, inverse_re, inverse_im);
        invert(z_re + inverse_re, z_im + inverse_im, out_re, out_im);
    endtask

    // tank admittance at the pair's tap, pair excluded
    task automatic tank_admittance(input int code, input int tail_code, input real tune, input real swing,
                                   input real f, output real y_re, output real y_im,
                                   output real pair_cap, output real pair_conductance);
        real omega, w, wt, wa, wd, kc, kg;
        int k, t, a, d;
        real l_line, r_line, b_c, b_g, v_c, v_g, o_c, o_g;
        real seg_l [0:3];
        real seg_r [0:3];
        real seg_c [0:3];
        real left_re, left_im, right_re, right_im;
        int s;

        omega = 2.0 * PI * f;
        k = segment_of(f, FREQUENCIES, 0);
        w = weight_of(f, k, 0);
        t = segment_of(tune, TUNES, 1);
        wt = weight_of(tune, t, 1);
        a = segment_of(swing, AMPLITUDES, 2);
        wa = weight_of(swing, a, 2);
        // the pair's table is extrapolated along its end segments outside the drives' span
        d = segment_of(f, DRIVES, 3);
        wd = weight_of(f, d, 3);

        l_line = line_l[k] + w * (line_l[k + 1] - line_l[k]);
        r_line = line_r[k] + w * (line_r[k + 1] - line_r[k]);
        for (s = 0; s < 4; s++) begin
            seg_l[s] = rail_l[s][k] + w * (rail_l[s][k + 1] - rail_l[s][k]);
            seg_r[s] = rail_r[s][k] + w * (rail_r[s][k + 1] - rail_r[s][k]);
            seg_c[s] = rail_c[s][k] + w * (rail_c[s][k + 1] - rail_c[s][k]);
        end
        b_c = bank_c[code][k] + w * (bank_c[code][k + 1] - bank_c[code][k]);
        b_g = bank_g[code][k] + w * (bank_g[code][k + 1] - bank_g[code][k]);
        v_c = (1.0 - wt) * (varactor_c[t][k] + w * (varactor_c[t][k + 1] - varactor_c[t][k]))
            + wt * (varactor_c[t + 1][k] + w * (varactor_c[t + 1][k + 1] - varactor_c[t + 1][k]));
        v_g = (1.0 - wt) * (varactor_g[t][k] + w * (varactor_g[t][k + 1] - varactor_g[t][k]))
            + wt * (varactor_g[t + 1][k] + w * (varactor_g[t + 1][k + 1] - varactor_g[t + 1][k]));
        o_c = buffer_c[k] + w * (buffer_c[k + 1] - buffer_c[k]);
        o_g = buffer_g[k] + w * (buffer_g[k + 1] - buffer_g[k]);

        // swing
        kc = (1.0 - wt) * (varactor_kc[t][a] + wa * (varactor_kc[t][a + 1] - varactor_kc[t][a]))
           + wt * (varactor_kc[t + 1][a] + wa * (varactor_kc[t + 1][a + 1] - varactor_kc[t + 1][a]));
        kg = (1.0 - wt) * (varactor_kg[t][a] + wa * (varactor_kg[t][a + 1] - varactor_kg[t][a]))
           + wt * (varactor_kg[t + 1][a] + wa * (varactor_kg[t + 1][a + 1] - varactor_kg[t + 1][a]));
        v_c *= kc;
        v_g *= kg;
        pair_cap = (1.0 - wd) * (pair_c[tail_code][d][a] + wa * (pair_c[tail_code][d][a + 1] - pair_c[tail_code][d][a]))
                 + wd * (pair_c[tail_code][d + 1][a] + wa * (pair_c[tail_code][d + 1][a + 1] - pair_c[tail_code][d + 1][a]));
        pair_conductance = (1.0 - wd) * (pair_g[tail_code][d][a] + wa * (pair_g[tail_code][d][a + 1] - pair_g[tail_code][d][a]))
                         + wd * (pair_g[tail_code][d + 1][a] + wa * (pair_g[tail_code][d + 1][a + 1] - pair_g[tail_code][d + 1][a]));

        // line side: the shorted line, its rail, the bank, the pair's rail
        invert(r_line, omega * l_line, left_re, left_im);
        left_im += omega * seg_c[BANK_RAIL] / 2.0;
        behind(seg_r[BANK_RAIL], omega * seg_l[BANK_RAIL], left_re, left_im, left_re, left_im);
        left_re += b_g;
        left_im += omega * (b_c + seg_c[BANK_RAIL] / 2.0 + seg_c[PAIR_RAIL] / 2.0);
        behind(seg_r[PAIR_RAIL], omega * seg_l[PAIR_RAIL], left_re, left_im, left_re, left_im);
        left_im += omega * seg_c[PAIR_RAIL] / 2.0;

        // open side: the buffer at the rail's end, its rail, the varactor, the varactor's rail
        right_re = o_g;
        right_im = omega * (o_c + seg_c[BUFFER_RAIL] / 2.0);
        behind(seg_r[BUFFER_RAIL], omega * seg_l[BUFFER_RAIL], right_re, right_im, right_re, right_im);
        right_re += v_g;
        right_im += omega * (v_c + seg_c[BUFFER_RAIL] / 2.0 + seg_c[VARACTOR_RAIL] / 2.0);
        behind(seg_r[VARACTOR_RAIL], omega * seg_l[VARACTOR_RAIL], right_re, right_im, right_re, right_im);
        right_im += omega * seg_c[VARACTOR_RAIL] / 2.0;

        y_re = left_re + right_re;
        y_im = left_im + right_im;
    endtask

    // susceptance and net conductance at the pair's tap, pair included
    task automatic balance(input int code, input int tail_code, input real tune, input real swing,
                           input real f, output real b, output real g);
        real y_re, y_im, pair_cap, pair_conductance;
        tank_admittance(code, tail_code, tune, swing, f, y_re, y_im, pair_cap, pair_conductance);
        b = y_im + 2.0 * PI * f * pair_cap;
        g = y_re + pair_conductance;
    endtask

    // Frequency at one swing, by bisection over the table's span. Below resonance the line's
    // inductance wins, so the susceptance is negative there; with no sign change it gives 0 Hz.
    task automatic frequency_at(input int code, input int tail_code, input real tune, input real swing,
                                output real f, output real g);
        real low, high, middle, b, b_low;
        low = frequency_grid[0];
        high = frequency_grid[FREQUENCIES - 1];
        balance(code, tail_code, tune, swing, low, b_low, g);
        balance(code, tail_code, tune, swing, high, b, g);
        if (b_low >= 0.0 || b <= 0.0) begin
            f = 0.0;
            g = 0.0;
        end else begin
            for (int step = 0; step < 50; step++) begin
                middle = 0.5 * (low + high);
                balance(code, tail_code, tune, swing, middle, b, g);
                if (b < 0.0) low = middle;
                else high = middle;
            end
            f = 0.5 * (low + high);
            balance(code, tail_code, tune, swing, f, b, g);
        end
    endtask

    // The swing grows while the net conductance is negative. A core that has none at the smallest
    // swing does not start, and the model gives 0 Hz and 0 V; one that has some at the largest is
    // held at the table's end.
    task automatic operating_point(input int code, input int tail_code, input real tune,
                                   output real f, output real swing);
        real low, high, middle, g, f_trial;
        low = amplitude_grid[0];
        high = amplitude_grid[AMPLITUDES - 1];
        frequency_at(code, tail_code, tune, low, f, g);
        if (f == 0.0 || g >= 0.0) begin
            f = 0.0;
            swing = 0.0;
        end else begin
            frequency_at(code, tail_code, tune, high, f, g);
            if (f != 0.0 && g < 0.0) begin
                swing = high;
            end else begin
                for (int step = 0; step < 40; step++) begin
                    middle = 0.5 * (low + high);
                    frequency_at(code, tail_code, tune, middle, f_trial, g);
                    if (f_trial != 0.0 && g < 0.0) low = middle;
                    else high = middle;
                end
                swing = 0.5 * (low + high);
                frequency_at(code, tail_code, tune, swing, f, g);
            end
        end
    endtask

    always @(band, tail, vtune, loaded) begin
        if (loaded) operating_point(band, tail, vtune, frequency_hz, amplitude_v);
        else begin
            frequency_hz = 0.0;
            amplitude_v = 0.0;
        end
    end

endmodule
