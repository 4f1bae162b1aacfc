// Oscillator clock model

`timescale 1ns/1ps

module osc_clock (
    input  logic en,
    input  logic pd,
    input  real  period_ns,
    input  real  startup_ns,
    input  int   runts,
    output logic clk,
    output int   edges
);

    logic run;
    assign run = en & ~pd;

    // Park low while not running, start after a delay, stop at once on run falling
    initial edges = 0;
    always begin
        clk = 1'b0;
        wait (run === 1'b1);
        edges = 0;
        fork
            begin
                #(startup_ns);

                // Runt pulses while the slicer wakes
                for (int i = 0; i < runts; i++) begin
                    #(0.3 + 0.1 * i) clk = 1'b1;
                    #(0.025 + 0.01 * i) clk = 1'b0;
                end

                // Full clock, counting its rising edges first
                forever begin
                    #(period_ns / 2.0);
                    edges = edges + 1;
                    clk = 1'b1;
                    #(period_ns / 2.0) clk = 1'b0;
                end
            end
            wait (run !== 1'b1);
        join_any
        disable fork;
    end

endmodule
