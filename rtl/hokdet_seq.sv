`timescale 1ns / 1ps
// hokdet_seq: self-test sequencer of the hokdet channel, on the 1.2 V logic supply.
//
// On a rising edge of start (sampled on clk) it latches pol into pol_o, clears count, done and pass,
// and sends N packets: stb is high for WIDTH clocks at the start of each PERIOD-clock period (one
// injector packet per rising edge of stb). updn, the channel's UP or DN pulse (asynchronous to clk),
// passes a 2-flop synchroniser and each rising edge adds one to count, which saturates at 255. SETTLE
// clocks after the last period, busy falls, done rises and pass tells whether count lies in [LO, HI].
// Edges of updn count only while busy. Reset is asynchronous, active low, and clears every output.
//
// At 10 MHz: a packet every 1.6 us, stb high 0.8 us; the last pulse (comparator delay plus the
// one-shot's T_r, under 0.5 us) is counted within the last period, and SETTLE adds margin.
module hokdet_seq #(
    parameter int N      = 64,  // packets per test
    parameter int LO     = 28,  // pass if LO <= count <= HI
    parameter int HI     = 36,
    parameter int PERIOD = 16,  // clocks from one stb rise to the next
    parameter int WIDTH  = 8,   // clocks that stb stays high in each period
    parameter int SETTLE = 8    // clocks after the last period before done
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       pol,
    input  logic       updn,
    output logic       stb,
    output logic       pol_o,
    output logic       busy,
    output logic       done,
    output logic       pass,
    output logic [7:0] count
);
  localparam int PW = (PERIOD > 1) ? $clog2(PERIOD) : 1;
  localparam int NW = $clog2(N + 1);
  localparam int SW = $clog2(SETTLE + 1);

  logic [PW-1:0] phase;    // clock within the current period
  logic [NW-1:0] sent;     // periods completed
  logic [SW-1:0] settle;   // clocks since the last period ended
  logic          sending;  // inside the N periods
  logic          start_q;  // start one clock late, for its rising edge
  logic          updn_m, updn_s, updn_q;  // synchroniser (m, s), then s one clock late

  wire       start_rise = start & ~start_q;
  wire       updn_rise = updn_s & ~updn_q;
  wire       last_phase = (phase == PW'(PERIOD - 1));
  wire [7:0] count_next = (updn_rise && count != 8'hFF) ? count + 8'd1 : count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_q <= 1'b0;
      updn_m  <= 1'b0;
      updn_s  <= 1'b0;
      updn_q  <= 1'b0;
    end else begin
      start_q <= start;
      updn_m  <= updn;
      updn_s  <= updn_m;
      updn_q  <= updn_s;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy    <= 1'b0;
      sending <= 1'b0;
      done    <= 1'b0;
      pass    <= 1'b0;
      pol_o   <= 1'b0;
      stb     <= 1'b0;
      phase   <= '0;
      sent    <= '0;
      settle  <= '0;
      count   <= '0;
    end else if (!busy) begin
      stb <= 1'b0;
      if (start_rise) begin
        busy    <= 1'b1;
        sending <= 1'b1;
        done    <= 1'b0;
        pass    <= 1'b0;
        pol_o   <= pol;
        phase   <= '0;
        sent    <= '0;
        settle  <= '0;
        count   <= '0;
      end
    end else begin
      count <= count_next;
      if (sending) begin
        stb <= (phase < PW'(WIDTH));
        if (last_phase) begin
          phase <= '0;
          sent  <= sent + 1'b1;
          if (sent == NW'(N - 1)) sending <= 1'b0;
        end else begin
          phase <= phase + 1'b1;
        end
      end else begin
        stb <= 1'b0;
        if (settle == SW'(SETTLE - 1)) begin
          busy <= 1'b0;
          done <= 1'b1;
          pass <= (count_next >= 8'(LO)) && (count_next <= 8'(HI));
        end else begin
          settle <= settle + 1'b1;
        end
      end
    end
  end
endmodule
