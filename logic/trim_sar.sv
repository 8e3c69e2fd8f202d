// trim_sar: 5-bit successive-approximation search of the filter's RC trim code.
//
// One clock domain (clk, 20 MHz bench clock). Every flop has an asynchronous reset (rst_n low), so the
// transistor netlist starts defined after one reset pulse.
//
// A search, started by a rising edge of the synchronised cal (ignored while a search runs), decides
// bits 4 down to 0. A cal edge counts when it leaves the synchroniser, two edges after it arrives: one
// that arrives in the last two clocks before done rises starts a new search right after done.
// cal held high through the release of rst_n counts as a rising edge. Each bit is one pass of the
// phase counter `ph`:
//   ph = 0..5   reset     (reset = 1)  first bit only: 4 extra clocks for the replica op-amp to wake up
//   ph = 4..5   reset     (reset = 1)  every later bit: 2 clocks
//   ph = 6..13  integrate (reset = 0)  8 clocks = 400 ns, from the edge where reset falls
//   ph = 14     decide    (cmp_clk = 1) cmp_clk rises at the edge ending the 8th integrate clock;
//                                      cmp is sampled at the edge ending this clock
// rep carries the trial code (bits decided so far, plus the bit under trial) for the whole bit.
// cmp = 1 means the replica's RC is too small: keep the bit (more capacitance).
//
// Clock edges from cal rising to done rising: 2 (synchroniser) + 1 (start) + 15 (bit 4) + 4 x 11
// (bits 3..0) = 62; the last edge samples bit 0, loads sensed and raises done.
//
// reset and cmp_clk come straight from flops: they switch the replica and clock the comparator,
// where a decoding glitch would be a false reset or a false decision.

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
    localparam logic [3:0] PH_FIRST = 4'd0;   // first bit: 6 reset clocks
    localparam logic [3:0] PH_NEXT  = 4'd4;   // later bits: 2 reset clocks
    localparam logic [3:0] PH_INT   = 4'd6;   // first integrate clock
    localparam logic [3:0] PH_DEC   = 4'd14;  // decision clock

    logic [2:0] cal_q;   // two synchroniser stages, then the previous value for the edge
    logic [3:0] ph;      // phase within the bit
    logic [2:0] bit_i;   // bit under trial, 4 down to 0
    logic [4:0] code;    // decided bits | trial bit; equals sensed between searches

    wire start  = cal_q[1] & ~cal_q[2] & ~sense_en;
    wire decide = sense_en & (ph == PH_DEC);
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
