`timescale 1ns / 1ps

module adder_stage_bench;
  localparam VECTORS = 8;
  localparam DATA = 1'b1, NULL = 1'b0;

  reg ring_rst, chain_in, adder_ki, adder_rst;
  reg adder_a0, adder_a1, adder_b0, adder_b1, adder_cin0, adder_cin1;
  wire ring_out, chain_out, chain_copy, adder_s0, adder_s1, adder_cout0, adder_cout1, adder_done;

  reg a, b, cin, sum, carry;
  integer vector, handshakes, watchdog, started, waited, longest;

  yolt_macro macro (.ring_rst(ring_rst), .chain_in(chain_in),
                    .adder_a0(adder_a0), .adder_a1(adder_a1), .adder_b0(adder_b0), .adder_b1(adder_b1),
                    .adder_cin0(adder_cin0), .adder_cin1(adder_cin1), .adder_ki(adder_ki), .adder_rst(adder_rst),
                    .ring_out(ring_out), .chain_out(chain_out), .chain_copy(chain_copy),
                    .adder_s0(adder_s0), .adder_s1(adder_s1), .adder_cout0(adder_cout0), .adder_cout1(adder_cout1),
                    .adder_done(adder_done));

  wire complete = adder_done === 1'b1 && (adder_s0 === 1'b1 || adder_s1 === 1'b1) &&
                  (adder_cout0 === 1'b1 || adder_cout1 === 1'b1);
  wire empty = {adder_done, adder_s0, adder_s1, adder_cout0, adder_cout1} === 5'b00000;
  wire drained = empty && macro.adder_request === 1'b1;

  task give_up;
    begin
      $display("adder stage bench: %0d handshakes, FAIL", handshakes);
      $fatal(1, "adder stage bench failed");
    end
  endtask

  task present;
    input phase;
    begin
      {adder_a1, adder_a0} = phase ? {a, !a} : 2'b00;
      {adder_b1, adder_b0} = phase ? {b, !b} : 2'b00;
      {adder_cin1, adder_cin0} = phase ? {cin, !cin} : 2'b00;
    end
  endtask

  // The watchdog branch ends the run, and the wait branch ends the watch.
  task await;
    input phase;
    begin
      started = $time;
      begin : watch
        fork
          begin
            wait (phase ? complete : adder_rst ? drained : empty);
            disable watch;
          end
          begin
            #(watchdog);
            if (phase)
              $display("watchdog: no DATA on s, cout and done within %0d ns of a=%0d b=%0d cin=%0d", watchdog, a, b,
                       cin);
            else if (adder_rst)
              $display("watchdog: no NULL on s, cout and done and no adder_request within %0d ns under adder_rst",
                       watchdog);
            else
              $display("watchdog: no NULL on s, cout and done within %0d ns after a=%0d b=%0d cin=%0d", watchdog, a, b,
                       cin);
            $display("s1 s0 = %b %b, cout1 cout0 = %b %b, done = %b", adder_s1, adder_s0, adder_cout1, adder_cout0,
                     adder_done);
            give_up;
          end
        join
      end
      waited = $time - started;
      if (waited > longest)
        longest = waited;

      // Without -gspecify Icarus drops the cell delays and the stage answers at once.
      if (waited == 0) begin
        $display("no delay: the %s wave took 0 ns, so the specify blocks are off (compile with -gspecify)",
                 phase ? "DATA" : "NULL");
        give_up;
      end
    end
  endtask

  task check;
    begin
      sum = a ^ b ^ cin;
      carry = a & b | cin & (a ^ b);
      if ({adder_cout1, adder_cout0} !== {carry, !carry}) begin
        $display("wrong carry: a=%0d b=%0d cin=%0d gave cout1 cout0 = %b %b, want %b %b",
                 a, b, cin, adder_cout1, adder_cout0, carry, !carry);
        give_up;
      end
      if ({adder_s1, adder_s0} !== {sum, !sum}) begin
        $display("wrong sum: a=%0d b=%0d cin=%0d gave s1 s0 = %b %b, want %b %b", a, b, cin, adder_s1, adder_s0, sum,
                 !sum);
        give_up;
      end
    end
  endtask

  initial begin
    handshakes = 0;
    longest = 0;

    // Five times 1922 ns, the slowest arcs from the output register's completion through the request, the input
    // register, the adder and the output register to a pin added up. The pins change before the request follows
    // them, so either wave may wait on this whole path.
    watchdog = 10000;
    if ($value$plusargs("watchdog=%d", watchdog))
      $display("watchdog set to %0d ns", watchdog);

    // reset, with the ring and the chain held
    ring_rst = 1'b1;
    chain_in = 1'b0;
    {a, b, cin} = 3'b000;
    present(NULL);
    adder_ki = 1'b0;
    adder_rst = 1'b1;

    // With adder_ki low the output register drains to NULL once the input register and the adder have. The tester
    // cannot see adder_request, but Icarus starts it at x, and a word presented while it is x spreads x through the
    // input register. We hold adder_rst until it has risen.
    await(NULL);
    adder_rst = 1'b0;

    // handshakes
    for (vector = 0; vector < VECTORS; vector = vector + 1) begin
      {a, b, cin} = vector;
      adder_ki = 1'b1;
      present(DATA);
      await(DATA);
      check;
      $display("a=%0d b=%0d cin=%0d: s=%0d cout=%0d after %0d ns", a, b, cin, adder_s1, adder_cout1, waited);

      present(NULL);
      adder_ki = 1'b0;
      await(NULL);
      handshakes = handshakes + 1;
    end

    $display("longest wait %0d ns, watchdog %0d ns", longest, watchdog);
    if (handshakes != VECTORS)
      give_up;
    $display("adder stage bench: %0d handshakes, PASS", handshakes);
    $finish;
  end
endmodule
