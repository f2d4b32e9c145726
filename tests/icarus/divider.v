`timescale 1ns / 1ps

module divider_bench;
  localparam STARTING = 2;
  localparam PERIODS = 2;
  localparam EDGES = STARTING + 2 * PERIODS;

  // a loop of the ring in its slowest arcs, as in the ring bench
  localparam LOOP = 1533;

  reg ring_rst, chain_in, adder_ki, adder_rst;
  reg [5:0] operands;
  wire ring_out, chain_out, chain_copy, adder_s0, adder_s1, adder_cout0, adder_cout1, adder_done;

  integer edges, rises, mark, counted, half, period, started, released, last;
  time watchdog;
  reg running;

  yolt_macro macro (.ring_rst(ring_rst), .chain_in(chain_in),
                    .adder_a0(operands[0]), .adder_a1(operands[1]), .adder_b0(operands[2]),
                    .adder_b1(operands[3]), .adder_cin0(operands[4]), .adder_cin1(operands[5]),
                    .adder_ki(adder_ki), .adder_rst(adder_rst),
                    .ring_out(ring_out), .chain_out(chain_out), .chain_copy(chain_copy),
                    .adder_s0(adder_s0), .adder_s1(adder_s1), .adder_cout0(adder_cout0), .adder_cout1(adder_cout1),
                    .adder_done(adder_done));

  // TOGGLES, written from the netlist by tests/icarus/toggles.py
  `include "toggles.vh"

  // We raise ring_rst before ending the run, because vvp does not end it while the ring loops at time zero.
  task give_up;
    begin
      ring_rst = 1'b1;
      $display("divider bench: %0d edges, FAIL", edges);
      $fatal(1, "divider bench failed");
    end
  endtask

  // The divider's input never moves twice at one time unless the cell delays are gone and the ring loops at time zero.
  always @(macro.ring0_rail1)
    if (running) begin
      if ($time == last) begin
        $display("no delay: ring0_rail1 moved twice at %0d ns, so the specify blocks are off (compile with -gspecify)",
                 $time);
        give_up;
      end
      last = $time;
    end

  always @(posedge macro.ring0_rail1)
    if (running)
      rises = rises + 1;

  // The watchdog branch ends the run, and the wait branch ends the watch.
  task await_edge;
    begin
      started = $time;
      begin : watch
        fork
          begin
            @(ring_out);
            disable watch;
          end
          begin
            #(watchdog);
            $display("watchdog: ring_out did not move within %0d ns of %0d ns, after %0d rises of ring0_rail1",
                     watchdog, started, rises - mark);
            give_up;
          end
        join
      end
    end
  endtask

  initial begin
    running = 1'b0;
    edges = 0;
    rises = 0;
    mark = 0;
    last = -1;

    // A half period of ring_out is 2^(N-1) periods of ring0_rail1. Each of those is two laps, and a lap sends the
    // DATA and the NULL wave once round the loop. The first edge also waits for the ripple through N toggles, each
    // under a loop. The watchdog allows twice the sum.
    watchdog = 2 * ((1 << (TOGGLES + 1)) + TOGGLES) * LOOP;
    $display("%0d toggles, watchdog %0d ns", TOGGLES, watchdog);

    // reset, with the other parts of the macro held
    // ring_rst stays high for 2 us, more than a loop past the slowest RST arc, so that the divider settles too.
    chain_in = 1'b0;
    operands = 6'b000000;
    adder_ki = 1'b0;
    adder_rst = 1'b1;
    ring_rst = 1'b1;
    #2000;
    if (ring_out !== 1'b1) begin
      $display("reset left ring_out at %b, want 1", ring_out);
      give_up;
    end

    // Rail 1 of stage 0 holds DATA under reset, so the first toggle's master window is open as ring_rst falls and
    // every master rises at once. The first edges of ring_out come early, and we count from the second edge on.
    running = 1'b1;
    ring_rst = 1'b0;
    released = $time;
    period = 0;
    while (edges < EDGES) begin
      await_edge;
      edges = edges + 1;
      counted = rises - mark;
      mark = rises;
      if (ring_out === 1'bx) begin
        $display("ring_out went to x at %0d ns after %0d rises of ring0_rail1", $time, counted);
        give_up;
      end
      $display("ring_out %s at %0d ns after %0d rises of ring0_rail1", ring_out ? "rose" : "fell", $time, counted);
      if (edges > STARTING) begin
        half = edges - STARTING;
        period = period + counted;
        if (counted != 1 << (TOGGLES - 1)) begin
          $display("ratio: half period %0d of ring_out took %0d rises of ring0_rail1, want 2^%0d", half, counted,
                   TOGGLES - 1);
          give_up;
        end
        if (half % 2 == 0) begin
          $display("period %0d of ring_out: %0d rises of ring0_rail1 (2^%0d)", half / 2, period, TOGGLES);
          period = 0;
        end
      end
    end

    $display("%0d ns from release, watchdog %0d ns", $time - released, watchdog);
    $display("divider bench: %0d edges, PASS", edges);
    $finish;
  end
endmodule
