// osc_ctrl testbench

`timescale 1ns/1ps

module osc_ctrl_tb;

    localparam int MIN_EDGES = 256;
    localparam int MAX_EDGES = 264;
    localparam real FALL_NS = 0.05;
    localparam int RANDOM_EVENTS = 80;
    localparam real WATCHDOG_NS = 1.0e6;

    logic en, pd, clk;
    int edges;
    real period_ns, startup_ns;
    int freq_mhz, runts, seed;
    wire ready;

    osc_clock clock (.en, .pd, .period_ns, .startup_ns, .runts, .clk, .edges);
    osc_ctrl dut (.clk, .en, .pd, .ready);

    logic run;
    assign run = en & ~pd;

    // Scoreboard
    int failures = 0;
    int checks = 0;
    real ready_rise_ns = -1.0;
    int rises = 0;
    int edges_since_ready = 0;

    function automatic void check(input logic pass, input string message);
        checks++;
        if (pass !== 1'b1) begin
            failures++;
            $display("FAIL %0.3f ns: %s", $realtime, message);
        end
    endfunction

    // Check every change of ready
    always @(ready) begin
        if ($isunknown(ready))
            check(1'b0, $sformatf("ready is %b", ready));
        else if (ready) begin
            ready_rise_ns = $realtime;
            edges_since_ready = 0;
            rises++;
            check(run === 1'b1, "ready rose while not running");
            if (run === 1'b1) begin
                check(edges >= MIN_EDGES, $sformatf("ready rose after %0d clock edges, fewer than %0d", edges, MIN_EDGES));
                check(edges <= MAX_EDGES, $sformatf("ready rose after %0d clock edges, more than %0d", edges, MAX_EDGES));
            end
        end else
            check(run !== 1'b1, "ready fell while running");
    end

    // Check that ready clears without a clock
    always @(negedge run) begin
        #(FALL_NS);
        check(ready === 1'b0, $sformatf("ready is %b %0.2f ns after run fell", ready, FALL_NS));
    end

    // Check that ready comes in time
    always @(posedge clk)
        if (run === 1'b1 && edges == MAX_EDGES + 1)
            check(ready === 1'b1, $sformatf("ready still %b after %0d clock edges", ready, edges));

    // Check that the counter's clock stops once ready is set
    always @(posedge dut.counter_gate.GCLK)
        if (ready === 1'b1 && $realtime > ready_rise_ns)
            check(1'b0, "counter clock rose after ready");

    // Count clock edges after ready, then sample the counter's clock
    always @(posedge clk)
        if (ready === 1'b1 && $realtime > ready_rise_ns)
            edges_since_ready++;

    always @(negedge clk)
        if (ready === 1'b1 && edges_since_ready >= 1)
            check(dut.counter_gate.GCLK === 1'b0, $sformatf("counter clock is %b after ready", dut.counter_gate.GCLK));

    // Wait for a whole count and check ready
    task automatic settle();
        #(startup_ns + 5.0 + (MAX_EDGES + 16) * period_ns);
        check(ready === 1'b1, $sformatf("ready is %b at the end of a run", ready));
    endtask

    // Wait for a number of full clock edges after run
    task automatic wait_edges(input int count);
        #1;
        wait (edges >= count);
    endtask

    // Stop a run that hangs
    initial begin
        #(WATCHDOG_NS);
        check(1'b0, "watchdog expired");
        $display("summary: %0d failures, %0d checks", failures, checks);
        $finish;
    end

    initial begin
        real delay_ns;

        // Read the run's settings
        if (!$value$plusargs("freq_mhz=%d", freq_mhz) || !$value$plusargs("startup_ns=%f", startup_ns)
            || !$value$plusargs("runts=%d", runts) || !$value$plusargs("seed=%d", seed)) begin
            $display("osc_ctrl_tb: needs +freq_mhz, +startup_ns, +runts and +seed");
            $fatal(1);
        end
        period_ns = 1.0e3 / freq_mhz;
        $display("osc_ctrl_tb: %0d MHz, %0.1f ns start-up, %0d runts, seed %0d", freq_mhz, startup_ns, runts, seed);

        // Power down, standby, then run
        en = 1'b0;
        pd = 1'b1;
        #20 pd = 1'b0;
        #20 en = 1'b1;
        settle();

        // Drop en while running
        en = 1'b0;
        #10 en = 1'b1;
        settle();

        // Glitch en low
        en = 1'b0;
        #0.3 en = 1'b1;
        settle();

        // Raise pd while en is high
        pd = 1'b1;
        #10 pd = 1'b0;
        settle();

        // Glitch pd high
        pd = 1'b1;
        #0.3 pd = 1'b0;
        settle();

        // Drop en early in the count and just before its end
        en = 1'b0;
        #10 en = 1'b1;
        wait_edges(100);
        en = 1'b0;
        #10 en = 1'b1;
        wait_edges(MIN_EDGES - 4);
        en = 1'b0;
        #10 en = 1'b1;
        settle();

        // Hold pd high while en toggles
        pd = 1'b1;
        repeat (6) #50 en = ~en;
        #(startup_ns + (MAX_EDGES + 16) * period_ns);
        check(ready === 1'b0, $sformatf("ready is %b while pd is high", ready));
        pd = 1'b0;
        settle();

        // Change en and pd together
        en = 1'b0;
        pd = 1'b1;
        #10;
        en = 1'b1;
        pd = 1'b0;
        settle();

        // Random en and pd events
        for (int i = 0; i < RANDOM_EVENTS; i++) begin
            delay_ns = 0.1 + ($unsigned($random(seed)) % 6000) / 10.0;
            #(delay_ns);
            case ($unsigned($random(seed)) % 4)
                0: en = ~en;
                1: pd = ~pd;
                2: begin
                    en = 1'b0;
                    #(0.1 + ($unsigned($random(seed)) % 100) / 10.0) en = 1'b1;
                end
                default: begin
                    pd = 1'b1;
                    #(0.1 + ($unsigned($random(seed)) % 100) / 10.0) pd = 1'b0;
                end
            endcase
        end

        // End in run
        en = 1'b1;
        pd = 1'b0;
        #10;
        settle();

        $display("osc_ctrl_tb: ready rose %0d times", rises);
        $display("summary: %0d failures, %0d checks", failures, checks);
        $finish;
    end

endmodule
