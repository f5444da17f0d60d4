// Ludvane transmit driver model

`include "disciplines.vams"

// Both pads of the driver, twelve slices each. The slices of one tap switch together and are
// identical, so each tap of a pad is one branch carrying that tap's share of the slices: R_s over
// the slice count in series with the summed legs.
module ludvane_tx(padp, padn, dn, dn1, vdd, vss);
    inout padp, padn;
    input dn, dn1;
    inout vdd, vss;
    electrical padp, padn, dn, dn1, vdd, vss;

    // drive nodes behind R_s, one a tap of each pad
    electrical padp_main, padp_post, padn_main, padn_post;

    // drive states of the two taps, 1 when padp pulls up
    electrical main_state, post_state;

    parameter integer slices = 12 from [1:inf);         // slices a pad
    parameter integer setting = 3 from [0:3];           // de-emphasis setting, also the slices on the post tap
    parameter integer code_p = 32 from [0:63];          // applied pull-up code
    parameter integer code_n = 32 from [0:63];          // applied pull-down code
    parameter real r_series = 406 from (0:inf);         // R_s of one slice (ohm)
    parameter real g0_p = 3.1e-3 from (0:inf);          // PMOS base leg, small-signal conductance (S)
    parameter real glsb_p = 1.5e-4 from (0:inf);        // PMOS conductance of one code step (S)
    parameter real vk_p = 0.65 from (0:inf);            // PMOS knee voltage of the triode law (V)
    parameter real g0_n = 3.6e-3 from (0:inf);          // NMOS base leg, small-signal conductance (S)
    parameter real glsb_n = 1.8e-4 from (0:inf);        // NMOS conductance of one code step (S)
    parameter real vk_n = 0.49 from (0:inf);            // NMOS knee voltage of the triode law (V)
    parameter real tau = 20p from (0:inf);              // pole from a data input to its tap's drive state (s)
    parameter real c_pad = 150f from [0:inf);           // capacitance of one pad's slices to vss (F)
    parameter real g_off = 1e-12 from [0:inf);          // conductance of a leg group that is off (S)

    `include "ludvane_fet.vams"

    real supply, main, post, gp, gn;

    analog begin
        // The supply is kept above 1 mV so that the first iteration, with every node at 0, does not divide by 0.
        supply = max(V(vdd, vss), 1m);

        // slices on each tap
        post = setting;
        main = slices - setting;

        // leg conductance of one slice at the applied codes, half unit included
        gp = g0_p + (code_p + 0.5) * glsb_p;
        gn = g0_n + (code_n + 0.5) * glsb_n;

        // drive states: each tap's input over VDD through the pole, the post tap inverted
        I(main_state) <+ V(main_state) - V(dn, vss) / supply;
        I(main_state) <+ ddt(tau * V(main_state));
        I(post_state) <+ V(post_state) - (1 - V(dn1, vss) / supply);
        I(post_state) <+ ddt(tau * V(post_state));

        // padp: pull-ups follow the states, pull-downs their complement
        I(padp, padp_main) <+ main * V(padp, padp_main) / r_series;
        I(vdd, padp_main) <+ main * V(main_state) * triode(V(vdd, padp_main), gp, vk_p);
        I(padp_main, vss) <+ main * (1 - V(main_state)) * triode(V(padp_main, vss), gn, vk_n);
        I(padp, padp_post) <+ post * V(padp, padp_post) / r_series;
        I(vdd, padp_post) <+ post * V(post_state) * triode(V(vdd, padp_post), gp, vk_p);
        I(padp_post, vss) <+ post * (1 - V(post_state)) * triode(V(padp_post, vss), gn, vk_n);

        // padn: the complement
        I(padn, padn_main) <+ main * V(padn, padn_main) / r_series;
        I(vdd, padn_main) <+ main * (1 - V(main_state)) * triode(V(vdd, padn_main), gp, vk_p);
        I(padn_main, vss) <+ main * V(main_state) * triode(V(padn_main, vss), gn, vk_n);
        I(padn, padn_post) <+ post * V(padn, padn_post) / r_series;
        I(vdd, padn_post) <+ post * (1 - V(post_state)) * triode(V(vdd, padn_post), gp, vk_p);
        I(padn_post, vss) <+ post * V(post_state) * triode(V(padn_post, vss), gn, vk_n);

        // off legs; they also hold an empty tap's drive node
        I(padp_main, vss) <+ g_off * V(padp_main, vss);
        I(padp_post, vss) <+ g_off * V(padp_post, vss);
        I(padn_main, vss) <+ g_off * V(padn_main, vss);
        I(padn_post, vss) <+ g_off * V(padn_post, vss);

        // pad capacitance
        I(padp, vss) <+ ddt(c_pad * V(padp, vss));
        I(padn, vss) <+ ddt(c_pad * V(padn, vss));
    end
endmodule

// One half of a replica slice, R_s in series with the PMOS or NMOS legs, for the calibration's
// search. The code bits and the enable are logic inputs, read against the middle of the supply.
module ludvane_half(node, rail, en, b5, b4, b3, b2, b1, b0, vdd, vss);
    inout node, rail;
    input en, b5, b4, b3, b2, b1, b0;
    inout vdd, vss;
    electrical node, rail, en, b5, b4, b3, b2, b1, b0, vdd, vss;

    // drive node behind R_s
    electrical legs;

    parameter integer pull_up = 1 from [0:1];            // 1: PMOS legs (a pull-up), 0: NMOS legs (a pull-down)
    parameter integer half = 0 from [0:1];              // 1 with the half unit (the pull-up copy), 0 without
    parameter real r_series = 406 from (0:inf);         // R_s (ohm)
    parameter real g0_p = 3.1e-3 from (0:inf);          // PMOS base leg, small-signal conductance (S)
    parameter real glsb_p = 1.5e-4 from (0:inf);        // PMOS conductance of one code step (S)
    parameter real vk_p = 0.65 from (0:inf);            // PMOS knee voltage of the triode law (V)
    parameter real g0_n = 3.6e-3 from (0:inf);          // NMOS base leg, small-signal conductance (S)
    parameter real glsb_n = 1.8e-4 from (0:inf);        // NMOS conductance of one code step (S)
    parameter real vk_n = 0.49 from (0:inf);            // NMOS knee voltage of the triode law (V)
    parameter real v_width = 0.03 from (0:inf);         // input voltage over which a logic input turns (V)
    parameter real g_off = 1e-12 from [0:inf);          // conductance when disabled (S)

    `include "ludvane_fet.vams"

    // logic level of an input, 0 to 1, half way at the threshold
    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    real threshold, code, on, g, vk;

    analog begin
        threshold = (V(vdd) + V(vss)) / 2;

        // code and enable as logic
        code = 32 * level(V(b5), threshold, v_width) + 16 * level(V(b4), threshold, v_width)
             + 8 * level(V(b3), threshold, v_width) + 4 * level(V(b2), threshold, v_width)
             + 2 * level(V(b1), threshold, v_width) + level(V(b0), threshold, v_width);
        on = level(V(en), threshold, v_width);

        // leg conductance of this half
        if (pull_up) begin
            g = g0_p + (code + 0.5 * half) * glsb_p;
            vk = vk_p;
        end else begin
            g = g0_n + (code + 0.5 * half) * glsb_n;
            vk = vk_n;
        end

        // R_s, then the legs to the rail
        I(node, legs) <+ V(node, legs) / r_series;
        I(rail, legs) <+ on * triode(V(rail, legs), g, vk) + g_off * V(rail, legs);
    end
endmodule
