`timescale 1ns / 1ps

module ring_bench;
  localparam STAGES = 3;
  localparam HANDSHAKES = 12;

  reg ring_rst, chain_in, adder_ki, adder_rst;
  reg [5:0] operands;
  wire ring_out, chain_out, chain_copy, adder_s0, adder_s1, adder_cout0, adder_cout1, adder_done;

  integer watchdog, started, waited, longest, released, waves, seen, stage, line, least, total;
  integer handshakes [0:STAGES - 1];
  integer data [0:2 * STAGES - 1];
  reg holding [0:STAGES - 1];
  reg expected [0:STAGES - 1];
  reg [1:0] value;
  reg running;

  yolt_macro macro (.ring_rst(ring_rst), .chain_in(chain_in),
                    .adder_a0(operands[0]), .adder_a1(operands[1]), .adder_b0(operands[2]),
                    .adder_b1(operands[3]), .adder_cin0(operands[4]), .adder_cin1(operands[5]),
                    .adder_ki(adder_ki), .adder_rst(adder_rst),
                    .ring_out(ring_out), .chain_out(chain_out), .chain_copy(chain_copy),
                    .adder_s0(adder_s0), .adder_s1(adder_s1), .adder_cout0(adder_cout0), .adder_cout1(adder_cout1),
                    .adder_done(adder_done));

  wire [1:0] stage0 = {macro.ring0_rail1, macro.ring0_rail0};
  wire [1:0] stage1 = {macro.ring1_rail1, macro.ring1_rail0};
  wire [1:0] stage2 = {macro.ring2_rail1, macro.ring2_rail0};

  // We raise ring_rst before ending the run, because vvp does not end it while the ring loops at time zero.
  task give_up;
    begin
      ring_rst = 1'b1;
      $display("ring bench: %0d handshakes, FAIL", total);
      $fatal(1, "ring bench failed");
    end
  endtask

  function [1:0] rails;
    input integer number;
    rails = number == 0 ? stage0 : number == 1 ? stage1 : stage2;
  endfunction

  // A handshake is a DATA wave followed by a NULL wave. The token's value turns over on every lap, so each stage
  // must take DATA on the other rail each time.
  task observe;
    input integer number;
    input [1:0] state;
    begin
      if (^state === 1'bx) begin
        $display("stage %0d went to x (rails %b) at %0d ns", number, state, $time);
        give_up;
      end
      else if (state == 2'b11) begin
        $display("stage %0d has both rails high at %0d ns", number, $time);
        give_up;
      end
      else if (state == 2'b00) begin
        if (holding[number]) begin
          holding[number] = 1'b0;
          handshakes[number] = handshakes[number] + 1;
          total = total + 1;
          waves = waves + 1;
        end
      end
      else begin
        if (holding[number]) begin
          $display("stage %0d moved from one rail to the other without NULL at %0d ns", number, $time);
          give_up;
        end
        if (state[1] !== expected[number]) begin
          $display("stage %0d took DATA on rail %0d at %0d ns, want rail %0d", number, state[1], $time,
                   expected[number]);
          give_up;
        end
        holding[number] = 1'b1;
        expected[number] = !state[1];
        data[2 * number + state[1]] = data[2 * number + state[1]] + 1;
        waves = waves + 1;
      end
    end
  endtask

  always @(stage0) if (running) observe(0, stage0);
  always @(stage1) if (running) observe(1, stage1);
  always @(stage2) if (running) observe(2, stage2);

  // The watchdog branch ends the run, and the wait branch ends the watch.
  task await_wave;
    begin
      started = $time;
      seen = waves;
      begin : watch
        fork
          begin
            wait (waves != seen);
            disable watch;
          end
          begin
            #(watchdog);
            $display("watchdog: no wave on the ring within %0d ns of %0d ns; stages hold rails %b %b %b", watchdog,
                     started, stage0, stage1, stage2);
            give_up;
          end
        join
      end
      waited = $time - started;
      if (waited > longest)
        longest = waited;

      // Without -gspecify Icarus drops the cell delays and the ring loops at time zero.
      if (waited == 0) begin
        $display("no delay: a ring wave took 0 ns, so the specify blocks are off (compile with -gspecify)");
        give_up;
      end
    end
  endtask

  initial begin
    running = 1'b0;
    total = 0;
    waves = 0;
    longest = 0;

    // Each wave follows the one before through one register, one TH12 and one INV_1. The slowest arcs of these
    // cells around the loop, TH22D in stage 0, add up to 1533 ns, and the watchdog allows three loops.
    watchdog = 5000;
    if ($value$plusargs("watchdog=%d", watchdog))
      $display("watchdog set to %0d ns", watchdog);

    // reset, with the other parts of the macro held
    // ring_rst stays high for 2 us, more than a loop past the slowest RST arc, so that the requests settle too.
    chain_in = 1'b0;
    operands = 6'b000000;
    adder_ki = 1'b0;
    adder_rst = 1'b1;
    ring_rst = 1'b1;
    #2000;

    for (stage = 0; stage < STAGES; stage = stage + 1) begin
      if (^rails(stage) === 1'bx) begin
        $display("reset left stage %0d at rails %b", stage, rails(stage));
        give_up;
      end
      handshakes[stage] = 0;
      data[2 * stage] = 0;
      data[2 * stage + 1] = 0;
      value = rails(stage);
      holding[stage] = value != 2'b00;
      expected[stage] = holding[stage] ? !value[1] : 1'b1;
      if (holding[stage])
        data[2 * stage + value[1]] = 1;
    end
    $display("reset: stages hold rails %b %b %b", stage0, stage1, stage2);

    // handshakes
    running = 1'b1;
    ring_rst = 1'b0;
    released = $time;
    least = 0;
    while (least < HANDSHAKES) begin
      await_wave;
      least = handshakes[0];
      for (stage = 1; stage < STAGES; stage = stage + 1)
        if (handshakes[stage] < least)
          least = handshakes[stage];
    end

    for (stage = 0; stage < STAGES; stage = stage + 1) begin
      $display("stage %0d: %0d handshakes, DATA %0d times on rail 0 and %0d times on rail 1", stage,
               handshakes[stage], data[2 * stage], data[2 * stage + 1]);
      for (line = 0; line < 2; line = line + 1)
        if (data[2 * stage + line] < HANDSHAKES / 2) begin
          $display("stage %0d took DATA on rail %0d only %0d times", stage, line, data[2 * stage + line]);
          give_up;
        end
    end
    $display("%0d ns from release, %0d ns a lap, longest wait %0d ns, watchdog %0d ns", $time - released,
             ($time - released) / HANDSHAKES, longest, watchdog);
    $display("ring bench: %0d handshakes, PASS", total);
    $finish;
  end
endmodule
