// edgecount: rising-edge counter with $realtime time stamps, for ngspice d_cosim (ivlng).
//
// NCH independent channels in one module (ivlng loads one Verilog model a simulation, so the
// benches put every counted node on one instance): channel c is bit c of `in`.  d_cosim maps
// the digital nodes of its input list MSB first, so in a deck `[x_d y_d]` is x on channel 1,
// y on channel 0.
//
// A rising edge is a change of a channel to 1 whose last KNOWN level was 0.  The ngspice
// adc_bridge passes through X for one step on each crossing (0 -> x -> 1), so X/Z values are
// skipped, not treated as levels.  The level at time 0 is taken from the input, so an input
// that starts high does not produce an edge (same rule as ngspice `meas ... rise=`).
//
// Edges before T0_PS (picoseconds) are ignored, then edges 1..SKIP after T0_PS are settling
// edges and are ignored too; the window is the next NWIN edges.  When a channel's window is
// complete the module prints one line (times in seconds):
//   EDGECOUNT ch=<c> first=<t_first> last=<t_last> count=<NWIN> skip=<SKIP> t0=<T0 s>
// and raises done[c].  A window that never completes prints nothing: the caller must treat a
// missing EDGECOUNT line as a failure.
// Parameters are set at compile time: iverilog -P edgecount.NCH=.. -P edgecount.T0_PS=.. ...
`timescale 1ps/1fs
module edgecount #(parameter integer NCH = 1,
                   parameter integer T0_PS = 0,
                   parameter integer SKIP = 0,
                   parameter integer NWIN = 40)
                  (input wire [NCH-1:0] in, output reg [NCH-1:0] done);
  integer n [0:NCH-1];        // rising edges seen after T0_PS
  integer nwin [0:NCH-1];     // edges inside the window
  real t_first [0:NCH-1];
  real t_last [0:NCH-1];
  reg [NCH-1:0] last;         // last known (0/1) level of each channel
  integer c;

  initial begin
    done = {NCH{1'b0}};
    for (c = 0; c < NCH; c = c + 1) begin
      n[c] = 0; nwin[c] = 0; t_first[c] = 0.0; t_last[c] = 0.0;
    end
    last = in;        // d_cosim has already applied the t=0 input values here
    if (NWIN < 2 || SKIP < 0 || T0_PS < 0 || NCH < 1)
      $display("EDGECOUNT_ERROR bad window NCH=%0d T0_PS=%0d SKIP=%0d NWIN=%0d", NCH, T0_PS, SKIP, NWIN);
  end

  always @(in) begin
    for (c = 0; c < NCH; c = c + 1) begin
      if (in[c] === 1'b1 && last[c] === 1'b0 && $realtime >= T0_PS) begin
        n[c] = n[c] + 1;
        if (n[c] > SKIP && nwin[c] < NWIN) begin
          nwin[c] = nwin[c] + 1;
          if (nwin[c] == 1) t_first[c] = $realtime;
          t_last[c] = $realtime;
          if (nwin[c] == NWIN) begin
            // $realtime is in timescale units (1 ps): print seconds
            $display("EDGECOUNT ch=%0d first=%.9e last=%.9e count=%0d skip=%0d t0=%.6e",
                     c, t_first[c] * 1.0e-12, t_last[c] * 1.0e-12, nwin[c], SKIP, T0_PS * 1.0e-12);
            done[c] = 1'b1;
          end
        end
      end
      if (in[c] === 1'b0 || in[c] === 1'b1) last[c] = in[c];
    end
  end
endmodule
