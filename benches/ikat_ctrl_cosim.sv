// ikat_ctrl for ngspice's d_cosim

`timescale 1ns / 1ps

// Carry the ports as one input and one output vector, in the order of the deck's bridges:
// inputs[5:0] are clk, test_mode, test_sel, por_n, cmp_raw and cmp_io_raw, and outputs[2:0] are
// rst_n, force_en and cmp_out, each from the highest bit down.
module ikat_ctrl_cosim (
    input  logic [5:0] inputs,
    output logic [2:0] outputs
);

    // Hold each input's last known level while its bridge reports it unknown. The bridges read X
    // between their thresholds, and a 0 to X to 1 edge would clock the registers twice.
    logic [5:0] known = '0;
    always @(inputs)
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (inputs[bit_index] !== 1'bx && inputs[bit_index] !== 1'bz)
                known[bit_index] = inputs[bit_index];

    ikat_ctrl ctrl (
        .clk       (known[5]),
        .test_mode (known[4]),
        .test_sel  (known[3]),
        .por_n     (known[2]),
        .cmp_raw   (known[1]),
        .cmp_io_raw(known[0]),
        .rst_n     (outputs[2]),
        .force_en  (outputs[1]),
        .cmp_out   (outputs[0])
    );

endmodule
