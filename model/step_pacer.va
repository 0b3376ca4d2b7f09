// Time-step pacer for the transistor loop: short steps around the reference edges
`include "constants.vams"
`include "disciplines.vams"

// Two windows a period, at tfirst and tfirst + offset, each from `before` ahead of the edge to `after`
// past it. The steps are bounded rather than forced by breakpoints, because ngspice restarts at a tenth
// of the spacing after every breakpoint and a paced source of breakpoints costs several times more.
module step_pacer(p);
  inout p;
  electrical p;

  parameter real tfirst = 1e-9;
  parameter real period = 4e-9 from (0:inf);
  parameter real offset = 2e-9;
  parameter real before = 20e-12 from [0:inf);
  parameter real after = 400e-12 from [0:inf);
  parameter real step_in = 1e-12 from (0:inf);
  parameter real step_out = 4e-12 from (0:inf);

  real x, a, b, to_next;

  analog begin
    I(p) <+ V(p) * 1e-9;

    // position in the period, counted from the start of each window
    x = $abstime - tfirst + before;
    a = x - period * floor(x / period);
    b = (x - offset) - period * floor((x - offset) / period);
    if (a < before + after || b < before + after) begin
      $bound_step(step_in);
    end else begin
      to_next = min(period - a, period - b);
      $bound_step(max(step_in, min(step_out, to_next)));
    end
  end
endmodule
