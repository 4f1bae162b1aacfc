// osc_ctrl clock qualifier

module osc_ctrl (
    input  logic clk,
    input  logic en,
    input  logic pd,
    output logic ready
);

    // Clear while disabled or powered down
    logic run;
    assign run = en & ~pd;

    // Divide the oscillator clock by two
    // The clock is parked low while run is low, so the release of this flop meets no edge. It keeps
    // toggling after ready, because a gate on clk itself would need ready within one clk period.
    logic half;
    always_ff @(posedge clk or negedge run)
        if (!run) half <= 1'b0;
        else      half <= ~half;

    // Stop the counter's clock once ready is set
    logic counter_clk;
    sg13g2_lgcp_1 counter_gate (.GCLK(counter_clk), .CLK(half), .GATE(~ready));

    // Synchronise the release of the clear
    // The falling edge of the counter's clock clocks it, so the clear lets go half a period away from
    // the counter's rising edge and removal is met by a whole clk period. Behind the gate, it stops
    // with the counter.
    logic [1:0] release_sync;
    always_ff @(negedge counter_clk or negedge run)
        if (!run) release_sync <= 2'b00;
        else      release_sync <= {release_sync[0], 1'b1};

    // Count 128 half-rate edges, 256 clk edges
    logic [6:0] count;
    always_ff @(posedge counter_clk or negedge release_sync[1])
        if (!release_sync[1]) begin
            count <= '0;
            ready <= 1'b0;
        end else if (count == 7'd127) begin
            ready <= 1'b1;
        end else begin
            count <= count + 7'd1;
        end

endmodule
