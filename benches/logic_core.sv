// -----------------------------------------------------------------------------
// logic_core.sv   behavioural array and comparator for the logic bench
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_core (
    input  logic        sample,
    input  logic        cal,
    input  logic        cmp_clk,
    input  logic [10:0] dp,
    input  logic [10:0] dn,
    input  logic [4:0]  trim_hm,
    input  logic [4:0]  trim_ml,
    input  logic [5:0]  trim_os,
    output logic        cmp
);

    // =========================================================================
    // Parameters from the model
    // =========================================================================

    localparam int BITS  = 11;          // H5..H0 M1 M0 L1 L0 CAL
    localparam int PAIRS = 32 * 32;

    real vref       = 1.0;
    real os_step    = 0.0;              // V per offset trim code
    int  os_mid     = 32;
    real scale[];                       // [core][hm][ml]
    real wp[], wn[];                    // [core][hm][ml][bit]
    real noise[];                       // V, one per decision
    int  cores      = 0;

    // set by the testbench
    int  core_index = 0;
    real offset     = 0.0;              // V, before the trim
    real vin        = 0.0;              // V, differential at the pins
    bit  noise_on   = 1'b0;
    int  noise_next = 0;

    // stimulus counts, all but pulses cleared by the testbench
    int  pulses          = 0;
    int  floating_trims  = 0;           // trim codes changed while the top plates float
    int  unknown_inputs  = 0;
    int  noise_overruns  = 0;

    // =========================================================================
    // Tables
    // =========================================================================

    function automatic int pair(input int core, input int hm, input int ml);
        return (core * 32 + hm) * 32 + ml;
    endfunction

    // One line per trim pair: hm ml scale wp[0..10] wn[0..10]
    function automatic bit store(input int core, input string line);
        int  hm, ml, count, base;
        real s, p[BITS], n[BITS];
        count = $sscanf(line, "%d %d %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f",
                        hm, ml, s, p[0], p[1], p[2], p[3], p[4], p[5], p[6], p[7], p[8], p[9], p[10],
                        n[0], n[1], n[2], n[3], n[4], n[5], n[6], n[7], n[8], n[9], n[10]);
        if (count != 3 + 2 * BITS || hm < 0 || hm > 31 || ml < 0 || ml > 31)
            return 1'b0;
        base = pair(core, hm, ml);
        scale[base] = s;
        for (int i = 0; i < BITS; i++) begin
            wp[base * BITS + i] = p[i];
            wn[base * BITS + i] = n[i];
        end
        return 1'b1;
    endfunction

    function automatic void allocate_tables(input int count);
        cores = count;
        scale = new[count * PAIRS];
        wp    = new[count * PAIRS * BITS];
        wn    = new[count * PAIRS * BITS];
    endfunction

    function automatic void allocate_noise(input int count);
        noise = new[count];
    endfunction

    // =========================================================================
    // Held state
    // =========================================================================

    real         held_input = 0.0;
    logic [10:0] held_p = '0, held_n = '0;
    logic [4:0]  held_hm = '0, held_ml = '0;

    function automatic bit known_inputs();
        return !$isunknown(dp) && !$isunknown(dn) && !$isunknown(trim_hm)
            && !$isunknown(trim_ml) && !$isunknown(trim_os);
    endfunction

    function automatic void hold_plates(input real input_share);
        held_input = input_share;
        held_p     = dp;
        held_n     = dn;
        held_hm    = trim_hm;
        held_ml    = trim_ml;
    endfunction

    // The top plates keep the scaled input when the sampling switch opens and
    // start from zero difference when the calibration ties open.
    always @(negedge sample) begin
        if (known_inputs())
            hold_plates(vin * scale[pair(core_index, trim_hm, trim_ml)]);
    end

    always @(negedge cal) begin
        if (known_inputs())
            hold_plates(0.0);
    end

    // =========================================================================
    // Comparator
    // =========================================================================

    function automatic real top_difference();
        int  base;
        real sum;
        base = pair(core_index, trim_hm, trim_ml) * BITS;
        sum  = held_input;
        for (int i = 0; i < BITS; i++) begin
            sum += vref * wp[base + i] * (real'(dp[10 - i]) - real'(held_p[10 - i]));
            sum -= vref * wn[base + i] * (real'(dn[10 - i]) - real'(held_n[10 - i]));
        end
        return sum;
    endfunction

    initial cmp = 1'b0;

    always @(posedge cmp_clk) begin
        real v;
        pulses++;
        if (!known_inputs() || $isunknown(held_p) || $isunknown(held_n)) begin
            unknown_inputs++;
            v = -1.0;
        end else begin
            if (trim_hm !== held_hm || trim_ml !== held_ml)
                floating_trims++;
            v = top_difference() + offset + os_step * (int'(trim_os) - os_mid);
            if (noise_on) begin
                if (noise_next < noise.size())
                    v += noise[noise_next];
                else
                    noise_overruns++;
                noise_next++;
            end
        end

        // the latch output settles a little after the strobe
        #2 cmp = (v > 0.0);
    end

endmodule
