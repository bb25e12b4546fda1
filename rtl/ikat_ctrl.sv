// IKAT reset control

`timescale 1ns / 1ps

module ikat_ctrl (
    input  logic clk,
    input  logic test_mode,
    input  logic test_sel,
    input  logic por_n,
    input  logic cmp_raw,
    input  logic cmp_io_raw,
    output logic rst_n,
    output logic force_en,
    output logic cmp_out
);

    localparam int STRETCH = 64;

    // Test-mode synchroniser. TEST_MODE enters test mode on the second CLK edge after it rises, so
    // a glitch shorter than a clock period never reaches the outputs or the count. Its flops are
    // cleared while TEST_MODE is low, so the exit is immediate.
    logic [1:0] test_sync;
    logic testing;
    always_ff @(posedge clk or negedge test_mode) begin
        if (!test_mode) test_sync <= 2'b00;
        else            test_sync <= {test_sync[0], 1'b1};
    end
    assign testing = test_sync[1];

    // A trip in test mode neither resets nor clears the count, so a tester that leaves FORCE below
    // the threshold does not reset the die. There is no blanking after test mode: a rail that is
    // truly low when TEST_MODE falls resets at once.
    logic clear_n;
    assign clear_n = por_n | testing;

    // Release synchroniser
    logic [1:0] sync;
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) sync <= 2'b00;
        else          sync <= {sync[0], 1'b1};
    end

    // Stretch counter
    logic [$clog2(STRETCH)-1:0] count;
    logic released;
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            count    <= '0;
            released <= 1'b0;
        end else if (sync[1] && !released) begin
            count    <= count + 1'b1;
            released <= (count == STRETCH - 1);
        end
    end

    // Outputs. TEST_SEL picks the VCORE channel (low) or the VDDIO channel (high) for CMP_OUT.
    assign rst_n    = released | testing;
    assign force_en = testing;
    assign cmp_out  = testing & (test_sel ? cmp_io_raw : cmp_raw);

endmodule
