// edgecount: rising-edge counter with $realtime time stamps, for ngspice d_cosim (ivlng).
//
// A rising edge is a change of `in` to 1 whose last KNOWN level was 0.  The ngspice
// adc_bridge passes through X for one step on each crossing (0 -> x -> 1), so X/Z values
// are skipped, not treated as levels.  The level at time 0 is taken from the input, so an
// input that starts high does not produce an edge (same rule as ngspice `meas ... rise=`).
//
// Edges 1..SKIP are settling edges and are ignored; the window is edges SKIP+1 .. SKIP+NWIN.
// When edge SKIP+NWIN arrives the module prints one line (times in seconds):
//   EDGECOUNT first=<t_first> last=<t_last> count=<NWIN> skip=<SKIP>
// and raises `done`.  If the window never completes, nothing is printed: the caller must
// treat a missing EDGECOUNT line as a failure.
// SKIP/NWIN are set at compile time: iverilog -P edgecount.SKIP=.. -P edgecount.NWIN=..
`timescale 1ps/1fs
module edgecount #(parameter integer SKIP = 4, parameter integer NWIN = 40)
                  (input wire in, output reg done);
  integer n;          // rising edges seen so far
  integer nwin;       // edges inside the window
  real t_first, t_last;
  reg last;           // last known (0/1) level of `in`

  initial begin
    n = 0; nwin = 0; done = 1'b0;
    t_first = 0.0; t_last = 0.0;
    last = in;        // d_cosim has already applied the t=0 input value here
    if (NWIN < 2 || SKIP < 0)
      $display("EDGECOUNT_ERROR bad window SKIP=%0d NWIN=%0d (need SKIP>=0, NWIN>=2)", SKIP, NWIN);
  end

  always @(in) begin
    if (in === 1'b1 && last === 1'b0) begin
      n = n + 1;
      if (n > SKIP && nwin < NWIN) begin
        nwin = nwin + 1;
        if (nwin == 1) t_first = $realtime;
        t_last = $realtime;
        if (nwin == NWIN) begin
          // $realtime is in timescale units (1 ps): print seconds
          $display("EDGECOUNT first=%.9e last=%.9e count=%0d skip=%0d",
                   t_first * 1.0e-12, t_last * 1.0e-12, nwin, SKIP);
          done = 1'b1;
        end
      end
    end
    if (in === 1'b0 || in === 1'b1) last = in;
  end
endmodule
