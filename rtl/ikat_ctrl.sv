// IKAT reset control

`timescale 1ns / 1ps

module ikat_ctrl (
    input  logic clk,
    input  logic test_mode,
    input  logic por_n,
    input  logic cmp_raw,
    output logic rst_n,
    output logic force_en,
    output logic cmp_out
);

    localparam int STRETCH = 64;

    // A trip in test mode neither resets nor clears the count, so a tester that leaves FORCE below
    // the threshold does not reset the die. There is no blanking after test mode: a rail that is
    // truly low when TEST_MODE falls resets at once.
    logic clear_n;
    assign clear_n = por_n | test_mode;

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

    // Outputs
    assign rst_n    = released | test_mode;
    assign force_en = test_mode;
    assign cmp_out  = cmp_raw & test_mode;

endmodule
