// trim_sar: successive-approximation search of the filter's 5-bit trim code
//
// Every flop resets asynchronously, so the transistor netlist starts defined after one reset pulse.
// reset and cmp_clk come straight from flops: a decoding glitch there would be a false reset of the
// replica or a false decision of the comparator.

`timescale 1ns / 1ps

module trim_sar #(
    parameter logic [4:0] RESET_CODE = 5'd12  // nearest t0 at the typical corner (11 or 12)
) (
    input  logic       clk,
    input  logic       rst_n,       // asynchronous, active low
    input  logic       cal,         // asynchronous request; a rising edge starts a search
    input  logic       test_en,     // 1: trim = force_code
    input  logic [4:0] force_code,  // FORCE0..4 ("force" is a reserved word)
    input  logic       cmp,         // comparator's latched decision
    output logic [4:0] trim,        // code applied to the filter
    output logic [4:0] sensed,      // result of the last search
    output logic [4:0] rep,         // trial code to the replica bank
    output logic       reset,       // replica held in reset
    output logic       cmp_clk,     // comparator clock
    output logic       sense_en,    // replica op-amp on
    output logic       done
);
    // phases of one bit: reset, 8 integrate clocks (400 ns), one decision clock
    localparam logic [3:0] PH_FIRST = 4'd0;   // first bit: 6 reset clocks, 4 of them for the op-amp to wake
    localparam logic [3:0] PH_NEXT  = 4'd4;   // later bits: 2 reset clocks
    localparam logic [3:0] PH_INT   = 4'd6;   // first integrate clock, from the edge where reset falls
    localparam logic [3:0] PH_DEC   = 4'd14;  // cmp_clk high; cmp is sampled at the edge ending it

    // a cal edge counts two clocks after it arrives: one in the last two clocks before done starts a
    // new search right after done; cal held high through the release of rst_n counts as an edge
    logic [2:0] cal_q;   // two synchroniser stages, then the previous value for the edge
    logic [3:0] ph;      // phase within the bit
    logic [2:0] bit_i;   // bit under trial, 4 down to 0
    logic [4:0] code;    // decided bits | trial bit; equals sensed between searches

    wire start  = cal_q[1] & ~cal_q[2] & ~sense_en;
    wire decide = sense_en & (ph == PH_DEC);   // cmp = 1: the replica's RC too small, keep the bit
    wire last   = bit_i == 3'd0;

    // the code once bit_i is decided
    logic [4:0] decided;
    always_comb begin
        decided        = code;
        decided[bit_i] = cmp;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_q    <= '0;
            ph       <= PH_FIRST;
            bit_i    <= 3'd4;
            code     <= RESET_CODE;
            sensed   <= RESET_CODE;
            sense_en <= 1'b0;
            done     <= 1'b0;
            reset    <= 1'b1;
            cmp_clk  <= 1'b0;
        end else begin
            cal_q <= {cal_q[1:0], cal};
            if (start) begin
                sense_en <= 1'b1;
                done     <= 1'b0;
                ph       <= PH_FIRST;
                bit_i    <= 3'd4;
                code     <= 5'b10000;
            // 62 clock edges from cal to done: 2 synchroniser, 1 start, 15 for bit 4, 11 for each other
            end else if (decide) begin
                cmp_clk <= 1'b0;
                reset   <= 1'b1;
                if (last) begin
                    code     <= decided;
                    sensed   <= decided;
                    done     <= 1'b1;
                    sense_en <= 1'b0;
                end else begin
                    code             <= decided;
                    code[bit_i - 1'b1] <= 1'b1;
                    bit_i            <= bit_i - 1'b1;
                    ph               <= PH_NEXT;
                end
            end else if (sense_en) begin
                ph <= ph + 1'b1;
                if (ph == PH_INT - 1'b1) reset   <= 1'b0;
                if (ph == PH_DEC - 1'b1) cmp_clk <= 1'b1;
            end
        end
    end

    assign rep  = code;
    assign trim = test_en ? force_code : sensed;
endmodule
