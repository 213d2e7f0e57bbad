`timescale 1ns / 1ps

module logic_reset_tb;

    logic       rst_n, test_clk, test_en, test_data;
    logic       test_mode;
    logic [1:0] atest_sel;

    orcvi_tap dut (
        .rst_n(rst_n),
        .test_clk(test_clk),
        .test_en(test_en),
        .test_data(test_data),
        .test_mode(test_mode),
        .atest_sel(atest_sel)
    );

    wire [2:0] outputs = {test_mode, atest_sel};
    logic [2:0] unknown = '0;  // bits seen as X or Z after rst_n fell

    function automatic int unknown_bits(input logic [2:0] bits);
        int count = 0;
        for (int i = 0; i < $bits(bits); i++)
            if ($isunknown(bits[i]))
                count++;
        return count;
    endfunction

    task automatic check(input string when);
        for (int i = 0; i < $bits(outputs); i++)
            if ($isunknown(outputs[i]))
                unknown[i] = 1'b1;
        $display("%s: test_mode %b atest_sel %b", when, test_mode, atest_sel);
    endtask

    task automatic cycle(input logic enable, input logic data);
        test_clk  = 1'b0;
        test_en   = enable;
        test_data = data;
        #500;
        test_clk = 1'b1;
        #500;
    endtask

    initial begin
        // POWER-UP
        // Every register, and every pin the tester drives, starts unknown.
        #100;
        $display("before reset: %0d of %0d output bits unknown", unknown_bits(outputs), $bits(outputs));

        // RESET WITH THE OTHER PINS UNKNOWN
        rst_n = 1'b0;
        #10;
        check("rst_n low");
        repeat (3) begin
            test_clk = 1'b0;
            #500;
            test_clk = 1'b1;
            #500;
        end
        check("rst_n low, three unknown-input edges");

        // RELEASE
        test_clk  = 1'b0;
        test_en   = 1'b0;
        test_data = 1'b0;
        #250;
        rst_n = 1'b1;
        #250;
        test_clk = 1'b1;
        #500;
        repeat (3) cycle(1'b0, 1'b0);
        check("released, four idle edges");

        $display("unknown_outputs = %0d", $countones(unknown));
        $display("outputs_checked = %0d", $bits(outputs));
        $finish;
    end

endmodule
