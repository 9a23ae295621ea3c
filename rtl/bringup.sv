// Bring-up sequencer: bias settle, calibration with a time-out, then ready or failed.
module bringup (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] settle_cycles,
    input  logic [15:0] cal_timeout,
    input  logic        decision,
    input  logic        cal_ok,
    output logic [1:0]  state,
    output logic        bias_en,
    output logic        calibrate,
    output logic        ready,
    output logic        cal_done,
    output logic        cal_fail
);

    localparam logic [1:0] SETTLE    = 2'd0;
    localparam logic [1:0] CALIBRATE = 2'd1;
    localparam logic [1:0] READY     = 2'd2;
    localparam logic [1:0] FAILED    = 2'd3;

    logic [15:0] count;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state   <= SETTLE;
            count   <= '0;
            bias_en <= 1'b0;
        end else begin
            bias_en <= 1'b1;
            case (state)
                SETTLE:
                    if (count >= settle_cycles - 16'd1) begin
                        state <= CALIBRATE;
                        count <= '0;
                    end else begin
                        count <= count + 16'd1;
                    end
                CALIBRATE:
                    if (cal_ok)
                        state <= READY;
                    else if (count >= cal_timeout)
                        state <= FAILED;
                    else if (decision)
                        count <= count + 16'd1;
                default: ;
            endcase
        end

    assign calibrate = state == CALIBRATE;
    assign ready     = state == READY;
    assign cal_done  = state == READY;
    assign cal_fail  = state == FAILED;

endmodule
