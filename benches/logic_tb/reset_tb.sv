// Reset test: every output must be known in reset and after it, with unknown data inputs
// and the comparator unknown while reset is held
`timescale 1ns / 1ps
module reset_tb;

    `include "lane_logic_harness.svh"

    logic        rst_n = 1'b0;
    logic [63:0] tx_data = 'x;
    logic [2:0]  reg_addr = 3'd0;
    logic [31:0] reg_wdata = 'x;
    logic        reg_write = 1'b0;
    logic        cmp_out = 1'bx;

    lane_logic u_logic (.*);

    localparam int OUTPUTS = 16;
    logic [OUTPUTS-1:0] unknown = '0;

    // an output counts once, whenever any of its bits is x or z
    task automatic check_outputs;
        for (int address = 0; address < 8; address++) begin
            reg_addr = 3'(address);
            #0.1;
            if ($isunknown(reg_rdata)) unknown[0] = 1'b1;
        end
        reg_addr = 3'd0;
        if ($isunknown(data32))       unknown[1]  = 1'b1;
        if ($isunknown(data_en))      unknown[2]  = 1'b1;
        if ($isunknown(bias_en))      unknown[3]  = 1'b1;
        if ($isunknown(swing_code))   unknown[4]  = 1'b1;
        if ($isunknown(replica_code)) unknown[5]  = 1'b1;
        if ($isunknown(replica_one))  unknown[6]  = 1'b1;
        if ($isunknown(cmp_cross))    unknown[7]  = 1'b1;
        if ($isunknown(cmp_clk))      unknown[8]  = 1'b1;
        if ($isunknown(en_a))         unknown[9]  = 1'b1;
        if ($isunknown(en_b))         unknown[10] = 1'b1;
        if ($isunknown(code_a))       unknown[11] = 1'b1;
        if ($isunknown(code_b))       unknown[12] = 1'b1;
        if ($isunknown(cal_done))     unknown[13] = 1'b1;
        if ($isunknown(cal_fail))     unknown[14] = 1'b1;
        if ($isunknown(loop_fault))   unknown[15] = 1'b1;
    endtask

    task automatic report(input int index, input string name);
        if (unknown[index]) $display("unknown %s", name);
    endtask

    initial begin
        // in reset
        repeat (4) @(posedge clk_word);
        #1 check_outputs();

        // after release, through the bias settle and into calibration
        rst_n = 1'b1;
        cmp_out = 1'b0;
        for (int cycle = 0; cycle < 4200; cycle++) begin
            @(posedge clk_word);
            if (cycle < 16 || cycle % 256 == 0)
                #1 check_outputs();
        end

        // asserted again mid-run
        rst_n = 1'b0;
        #1 check_outputs();
        @(posedge clk_word);
        #1 check_outputs();

        report(0, "reg_rdata");
        report(1, "data32");
        report(2, "data_en");
        report(3, "bias_en");
        report(4, "swing_code");
        report(5, "replica_code");
        report(6, "replica_one");
        report(7, "cmp_cross");
        report(8, "cmp_clk");
        report(9, "en_a");
        report(10, "en_b");
        report(11, "code_a");
        report(12, "code_b");
        report(13, "cal_done");
        report(14, "cal_fail");
        report(15, "loop_fault");
        $display("outputs checked = 16");
        $display("reset test done");
        $finish;
    end

endmodule
