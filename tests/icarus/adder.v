`timescale 1ns / 1ps

module adder_bench;
  localparam VECTORS = 8;
  localparam DATA = 1'b1, NULL = 1'b0;

  reg a0, a1, b0, b1, cin0, cin1, ack, rst;
  wire s0, s1, cout0, cout1;

  reg a, b, cin, sum, carry;
  integer vector, handshakes, watchdog, started, waited, longest;

  yolt_central central (.a0(a0), .a1(a1), .b0(b0), .b1(b1), .cin0(cin0), .cin1(cin1), .ack(ack), .rst(rst),
                        .s0(s0), .s1(s1), .cout0(cout0), .cout1(cout1));

  wire complete = (s0 === 1'b1 || s1 === 1'b1) && (cout0 === 1'b1 || cout1 === 1'b1);
  wire empty = {s0, s1, cout0, cout1} === 4'b0000;

  task give_up;
    begin
      $display("adder bench: %0d handshakes, FAIL", handshakes);
      $fatal(1, "adder bench failed");
    end
  endtask

  task present;
    input phase;
    begin
      {a1, a0} = phase ? {a, !a} : 2'b00;
      {b1, b0} = phase ? {b, !b} : 2'b00;
      {cin1, cin0} = phase ? {cin, !cin} : 2'b00;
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
            wait (phase ? complete : empty);
            disable watch;
          end
          begin
            #(watchdog);
            if (phase)
              $display("watchdog: no DATA on s and cout within %0d ns of a=%0d b=%0d cin=%0d", watchdog, a, b, cin);
            else if (rst)
              $display("watchdog: no NULL on s and cout within %0d ns of ack rising under rst", watchdog);
            else
              $display("watchdog: no NULL on s and cout within %0d ns of ack rising after a=%0d b=%0d cin=%0d",
                       watchdog, a, b, cin);
            give_up;
          end
        join
      end
      waited = $time - started;
      if (waited > longest)
        longest = waited;

      // Without -gspecify Icarus drops the cell delays and the block answers at once.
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
      if ({cout1, cout0} !== {carry, !carry}) begin
        $display("wrong carry: a=%0d b=%0d cin=%0d gave cout1 cout0 = %b %b, want %b %b",
                 a, b, cin, cout1, cout0, carry, !carry);
        give_up;
      end
      if ({s1, s0} !== {sum, !sum}) begin
        $display("wrong sum: a=%0d b=%0d cin=%0d gave s1 s0 = %b %b, want %b %b", a, b, cin, s1, s0, sum, !sum);
        give_up;
      end
    end
  endtask

  initial begin
    handshakes = 0;
    longest = 0;

    // Seven times 1414 ns, the slowest arc of every cell from ack to an output added up.
    watchdog = 10000;
    if ($value$plusargs("watchdog=%d", watchdog))
      $display("watchdog set to %0d ns", watchdog);

    // reset
    {a, b, cin} = 3'b000;
    present(NULL);
    ack = 1'b0;
    rst = 1'b1;

    // Icarus skips the $width check on RST, so we hold rst through the whole flush, far past TH22N's least pulse.
    #200;

    // The output register has no reset and holds x while ki is high. One ack pulse under rst drains it to NULL.
    ack = 1'b1;
    await(NULL);
    ack = 1'b0;
    rst = 1'b0;

    // handshakes
    for (vector = 0; vector < VECTORS; vector = vector + 1) begin
      {a, b, cin} = vector;
      present(DATA);
      await(DATA);
      check;
      $display("a=%0d b=%0d cin=%0d: s=%0d cout=%0d after %0d ns", a, b, cin, s1, cout1, waited);
      ack = 1'b1;

      present(NULL);
      await(NULL);
      ack = 1'b0;
      handshakes = handshakes + 1;
    end

    $display("longest wait %0d ns, watchdog %0d ns", longest, watchdog);
    if (handshakes != VECTORS)
      give_up;
    $display("adder bench: %0d handshakes, PASS", handshakes);
    $finish;
  end
endmodule
