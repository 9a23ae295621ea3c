// cocotb top: lane_logic with its two clocks; cocotb drives every other input
`timescale 1ns / 1ps
module logic_tb;

    `include "lane_logic_harness.svh"

    logic        rst_n;
    logic [63:0] tx_data;
    logic [2:0]  reg_addr;
    logic [31:0] reg_wdata;
    logic        reg_write;
    logic        cmp_out;

    lane_logic u_logic (.*);

endmodule
