// osc_ctrl reset test

`timescale 1ns/1ps

module osc_ctrl_reset_tb;

    localparam int COMBINATIONS = 12;
    localparam int CASES = 3 * COMBINATIONS;
    localparam int SAMPLES = 4000;
    localparam real SAMPLE_NS = 0.1;
    localparam real HALF_PERIOD_NS = 0.5;
    localparam real CLEAR_NS = 20.0;
    localparam real CLEAR_WIDTH_NS = 2.0;

    // Combination c drives en = c[0], pd = c[1] and a clock that is low, high or toggling (c / 4).
    // Cases 0 to 11 hold it from time 0, cases 12 to 23 add a pd pulse at 20 ns and cases 24 to 35
    // an en low pulse at 20 ns, as the bias block's power-on clear gives osc_ctrl at power-up. The
    // cases with en high and pd low from time 0 are never cleared; in the IP the clear rules them out.
    logic [CASES-1:0] en, pd, clk;
    wire  [CASES-1:0] ready;

    for (genvar i = 0; i < CASES; i++) begin : cases
        osc_ctrl dut (.clk(clk[i]), .en(en[i]), .pd(pd[i]), .ready(ready[i]));
    end

    function automatic string clock_name(input int i);
        case ((i % COMBINATIONS) / 4)
            0: return "low";
            1: return "high";
            default: return "toggling";
        endcase
    endfunction

    function automatic string pulse_name(input int i);
        case (i / COMBINATIONS)
            0: return "no clear pulse";
            1: return "pd pulse";
            default: return "en pulse";
        endcase
    endfunction

    // A case is judged from the first time its inputs clear osc_ctrl
    function automatic bit cleared_from_start(input int i);
        return !(i[0] && !i[1]);
    endfunction

    // Drive every input from time 0
    initial begin
        for (int i = 0; i < CASES; i++) begin
            en[i] = (i % COMBINATIONS) % 2;
            pd[i] = ((i % COMBINATIONS) / 2) % 2;
            clk[i] = ((i % COMBINATIONS) / 4 == 1);
        end

        // Apply the clear pulses
        #(CLEAR_NS);
        for (int i = COMBINATIONS; i < 2 * COMBINATIONS; i++) pd[i] = 1'b1;
        for (int i = 2 * COMBINATIONS; i < CASES; i++) en[i] = 1'b0;
        #(CLEAR_WIDTH_NS);
        for (int i = COMBINATIONS; i < CASES; i++) begin
            en[i] = (i % COMBINATIONS) % 2;
            pd[i] = ((i % COMBINATIONS) / 2) % 2;
        end
    end

    always #(HALF_PERIOD_NS)
        for (int i = 0; i < CASES; i++)
            if ((i % COMBINATIONS) / 4 == 2)
                clk[i] = ~clk[i];

    // Sample every output between input events
    int unknown_samples[CASES];
    real first_unknown_ns[CASES];
    initial begin
        int unknown_outputs, uncleared_outputs, judged;
        real since;

        for (int i = 0; i < CASES; i++)
            unknown_samples[i] = 0;
        #(SAMPLE_NS / 2.0);
        judged = 0;
        for (int sample = 0; sample < SAMPLES; sample++) begin
            for (int i = 0; i < CASES; i++) begin
                since = (i < COMBINATIONS) ? 0.0 : CLEAR_NS;
                if (i < COMBINATIONS && !cleared_from_start(i % COMBINATIONS))
                    since = 1.0e9;
                if ($realtime >= since)
                    judged++;
                if ($isunknown(ready[i]) && ($realtime >= since || i < COMBINATIONS)) begin
                    if (unknown_samples[i] == 0)
                        first_unknown_ns[i] = $realtime;
                    unknown_samples[i]++;
                end
            end
            #(SAMPLE_NS);
        end

        // Report each output that was ever unknown once it was cleared
        unknown_outputs = 0;
        uncleared_outputs = 0;
        for (int i = 0; i < CASES; i++)
            if (unknown_samples[i] > 0) begin
                if (i < COMBINATIONS && !cleared_from_start(i)) begin
                    uncleared_outputs++;
                    $display("UNCLEARED ready with en %0d, pd %0d, clk %s, %s: %0d of %0d samples, first at %0.3f ns",
                             en[i], pd[i], clock_name(i), pulse_name(i), unknown_samples[i], SAMPLES,
                             first_unknown_ns[i]);
                end else begin
                    unknown_outputs++;
                    $display("UNKNOWN ready with en %0d, pd %0d, clk %s, %s: %0d of %0d samples, first at %0.3f ns",
                             en[i], pd[i], clock_name(i), pulse_name(i), unknown_samples[i], SAMPLES,
                             first_unknown_ns[i]);
                end
            end
        $display("summary: %0d unknown outputs, %0d samples", unknown_outputs, judged);
        $display("uncleared: %0d outputs never cleared", uncleared_outputs);
        $finish;
    end

endmodule
