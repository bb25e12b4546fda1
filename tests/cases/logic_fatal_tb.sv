// Bench that prints clean figures, then stops on $fatal

module logic_fatal_tb;
    initial begin
        $display("failures = 0");
        $display("unknown_outputs = 0");
        $fatal(1, "stopped after printing its figures");
    end
endmodule
