// Swing calibration and background tracking against the replica comparator.
// Every decision is taken in one of four states (replica input one or zero, comparator
// inputs straight or crossed). Calibration finds each state's trip code by successive
// approximation on the replica's own code, and tracking then moves each trip code by one
// step whenever 16 decisions of its state agree. The main code is the mean of the four, held
// in the window, and the loop freezes with loop_fault at the window edge or on a one-way run.
// The register window bounds calibration. Once trained, the code and any override are also
// held within MARGIN steps of the trained code, and where the two windows disagree the
// register window wins, so a written window is never left.
module swing_loop #(
    parameter logic [6:0] CODE_RESET = 7'd64,
    parameter int         VOTES      = 16,
    parameter int         RUN_LIMIT  = 16,
    // The margin is the code travel of the calibrated lane over its range. The stage 3 and 4
    // gains fall with temperature and the replica copies them, so the balance climbs about 20
    // codes from 0 to 100 C on the unit cells (45.9 to 65.0 at tt, model bench). A 5% supply
    // step adds about 3 codes and dither one, so 28 codes either way of the trained code.
    parameter logic [6:0] MARGIN     = 7'd28
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       calibrate,
    input  logic       track,
    input  logic       fault_clear,
    input  logic       hold_reset_code,
    input  logic       override,
    input  logic [6:0] override_code,
    input  logic [6:0] window_min,
    input  logic [6:0] window_max,
    input  logic       cmp_sync,
    output logic       cmp_clk,
    output logic       replica_one,
    output logic       cmp_cross,
    output logic [6:0] replica_code,
    output logic [6:0] main_code,
    output logic [27:0] trips,
    output logic       decision,
    output logic       cal_ok,
    output logic       loop_fault,
    output logic [6:0] trained_code,
    output logic       above_margin
);

    localparam int VOTE_BITS = $clog2(VOTES + 1);

    // decision timing: the comparator latches at phase 32, the answer is used at phase 63
    logic [5:0] phase;
    logic       above;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            phase <= '0;
        else
            phase <= phase + 6'd1;

    assign cmp_clk  = phase[5];
    assign decision = (phase == 6'd63) && (calibrate || track);

    // one or zero at the replica input and the crossing both invert the comparator's sense
    logic [1:0] state;
    assign replica_one = ~state[1];
    assign cmp_cross   = state[0];
    assign above       = cmp_sync ^ cmp_cross ^ ~replica_one;

    // votes of the current state
    logic [VOTE_BITS-1:0] vote_count;
    logic [VOTE_BITS-1:0] above_count;
    logic                 vote_done;
    logic [VOTE_BITS-1:0] above_total;

    logic                 unanimous_above;
    logic                 unanimous_below;

    assign vote_done       = decision && (vote_count == VOTE_BITS'(VOTES - 1));
    assign above_total     = above_count + VOTE_BITS'(above);
    assign unanimous_above = above_total == VOTE_BITS'(VOTES);
    assign unanimous_below = above_total == '0;

    // trip codes, probe codes and one-way runs of the four states
    logic [6:0] trip  [4];
    logic [6:0] probe [4];
    logic [4:0] run   [4];
    logic       run_up[4];

    // successive approximation; a tie counts as above
    logic [6:0] sar_code;
    logic [6:0] sar_bit;
    logic       sar_above;
    logic [6:0] sar_last;
    logic       cal_bad;
    logic       pass_end;
    logic       pass_check;

    assign sar_above = 2 * above_total >= VOTE_BITS'(VOTES);
    assign sar_last  = sar_above ? sar_code : (sar_code | 7'd1);
    assign pass_end  = calibrate && vote_done && sar_bit == 7'd1 && state == 2'd3;

    // mean of the four trip codes, each taken half a step above its last code below
    logic [9:0] trip_sum;
    logic [7:0] mean;
    logic [6:0] mean_code;

    assign trip_sum  = 10'(trip[0]) + 10'(trip[1]) + 10'(trip[2]) + 10'(trip[3]) + 10'd4;
    assign mean      = trip_sum[9:2];
    assign mean_code = mean[7] ? 7'd127 : mean[6:0];

    // trained window, the whole range until calibration has passed
    logic       trained;
    logic [7:0] trained_low;
    logic [7:0] trained_high;

    assign trained_low  = !trained ? 8'd0 :
                          trained_code > MARGIN ? 8'(trained_code - MARGIN) : 8'd0;
    assign trained_high = !trained ? 8'd127 : 8'(trained_code) + 8'(MARGIN);
    assign above_margin = 8'(main_code) > trained_high;

    function automatic logic [7:0] clamp(input logic [7:0] code, input logic [7:0] low,
                                         input logic [7:0] high);
        if (code < low)
            return low;
        else if (code > high)
            return high;
        else
            return code;
    endfunction

    // the trained window first, then the register window
    logic [7:0] mean_limited;
    logic [7:0] override_limited;
    logic       mean_outside;

    assign mean_limited     = clamp(clamp(mean, trained_low, trained_high),
                                    8'(window_min), 8'(window_max));
    assign override_limited = clamp(clamp(8'(override_code), trained_low, trained_high),
                                    8'(window_min), 8'(window_max));
    assign mean_outside     = mean_limited != mean;

    assign trips = {trip[3], trip[2], trip[1], trip[0]};

    // replica code: the trial code while calibrating, the state's probe while tracking
    always_comb begin
        if (calibrate)
            replica_code = sar_code | sar_bit;
        else
            replica_code = probe[state];
    end

    logic [6:0] probe_down;
    assign probe_down = probe[state] == 7'd0 ? 7'd0 : probe[state] - 7'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= '0;
            vote_count  <= '0;
            above_count <= '0;
            sar_code    <= '0;
            sar_bit     <= 7'h40;
            cal_bad     <= 1'b0;
            pass_check  <= 1'b0;
            cal_ok      <= 1'b0;
            loop_fault  <= 1'b0;
            main_code   <= CODE_RESET;
            trained     <= 1'b0;
            trained_code <= CODE_RESET;
            for (int s = 0; s < 4; s++) begin
                trip[s]   <= CODE_RESET;
                probe[s]  <= CODE_RESET;
                run[s]    <= '0;
                run_up[s] <= 1'b0;
            end
        end else begin

            // vote counting
            if (decision) begin
                if (vote_done) begin
                    vote_count  <= '0;
                    above_count <= '0;
                end else begin
                    vote_count  <= vote_count + 1'b1;
                    above_count <= above_total;
                end
            end

            // calibration, seven steps a state
            if (calibrate && !cal_ok && vote_done) begin
                if (sar_bit == 7'd1) begin
                    trip[state]  <= sar_last;
                    probe[state] <= sar_last + 7'd1;
                    if (sar_last == 7'd0 || sar_last == 7'd127)
                        cal_bad <= 1'b1;
                    sar_code <= '0;
                    sar_bit  <= 7'h40;
                    state    <= state + 2'd1;
                end else begin
                    if (!sar_above)
                        sar_code <= sar_code | sar_bit;
                    sar_bit <= sar_bit >> 1;
                end
            end

            // A pass that hit a rail or put the mean outside the window is repeated, and the
            // sequencer's time-out ends the repeats.
            pass_check <= pass_end;
            if (pass_check) begin
                cal_bad <= 1'b0;
                if (!cal_bad && !mean_outside) begin
                    cal_ok       <= 1'b1;
                    trained      <= 1'b1;
                    trained_code <= mean_code;
                end
            end

            // tracking, one step of the state's trip code after a unanimous vote
            if (track && !loop_fault && vote_done) begin
                if (unanimous_below) begin
                    trip[state] <= probe[state];
                    if (probe[state] != 7'd127)
                        probe[state] <= probe[state] + 7'd1;
                end else if (unanimous_above) begin
                    probe[state] <= probe_down;
                    if (probe_down < trip[state])
                        trip[state] <= probe_down;
                end

                if (unanimous_below || unanimous_above) begin
                    if (run[state] != '0 && run_up[state] == unanimous_below) begin
                        run[state] <= run[state] + 5'd1;
                        if (run[state] == 5'(RUN_LIMIT - 1))
                            loop_fault <= 1'b1;
                    end else begin
                        run[state] <= 5'd1;
                    end
                    run_up[state] <= unanimous_below;
                end else begin
                    run[state] <= '0;
                end

                state <= state + 2'd1;
            end

            // main code
            if (hold_reset_code)
                main_code <= CODE_RESET;
            else if (override)
                main_code <= override_limited[6:0];
            else if (pass_check && !cal_bad && !mean_outside)
                main_code <= mean_code;
            else if (track && !loop_fault) begin
                main_code <= mean_limited[6:0];
                if (mean_outside)
                    loop_fault <= 1'b1;
            end

            if (fault_clear) begin
                loop_fault <= 1'b0;
                for (int s = 0; s < 4; s++)
                    run[s] <= '0;
            end
        end
    end

endmodule
