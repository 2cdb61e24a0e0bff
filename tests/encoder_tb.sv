`timescale 1ns / 1ps

module encoder_tb;

  localparam real PERIOD = 4.0;
  localparam int SWEEP = 1 << 15;
  localparam int RESTART = 16;
  localparam int PLANNED = SWEEP + 2 + 1 + RESTART + 1;
  localparam logic [15:1] BUBBLE = 15'b111111001100000;
  localparam int REPORTED = 10;

  logic        eclk = 1'b0;
  logic        rst_n = 1'b1;
  logic        clock_on = 1'b0;
  logic [15:1] t = '0;
  logic [3:0]  code;

  int failures = 0;
  int unknown_outputs = 0;
  int checked = 0;
  bit watching = 1'b0;

  lofaz_encoder dut (.eclk(eclk), .rst_n(rst_n), .t(t), .code(code));

  always begin
    #(PERIOD / 2);
    if (clock_on) eclk = ~eclk;
  end

  // REFERENCE MODEL
  function automatic int reference(input logic [15:1] bits);
    int padded [0:16];
    int total = 0;
    padded[0] = 1;
    padded[16] = 0;
    for (int k = 1; k <= 15; k++) padded[k] = bits[k];
    for (int k = 1; k <= 15; k++)
      if (padded[k-1] + padded[k] + padded[k+1] >= 2) total++;
    return total;
  endfunction

  function automatic logic [15:1] reversed(input logic [15:1] bits);
    logic [15:1] result;
    for (int k = 1; k <= 15; k++) result[k] = bits[16-k];
    return result;
  endfunction

  task automatic miss(input string what);
    failures++;
    if (failures <= REPORTED) $display("miss at %0t ps: %s", $time, what);
  endtask

  // UNKNOWN OUTPUTS
  always @(code)
    if (watching && $isunknown(code)) begin
      unknown_outputs++;
      if (unknown_outputs <= REPORTED) $display("unknown code %b at %0t ps", code, $time);
    end

  always @(posedge eclk or negedge eclk)
    if (watching && $isunknown(code)) unknown_outputs++;

  task automatic expect_zero(input string where);
    if ($isunknown(code)) unknown_outputs++;
    else if (code !== 4'd0) miss($sformatf("code %0d during %s, expected 0", code, where));
  endtask

  // PIPELINED VECTORS
  // Vectors change on the falling edge and the code is read on the falling edge two
  // rising edges later, so every comparison sits half a period from the register edge.
  // An expected value of -1 marks a cycle with nothing to compare.
  int pending [$];

  task automatic step(input logic [15:1] vector, input int expected);
    @(negedge eclk);
    if (pending.size() == 2) compare(pending.pop_front());
    t = vector;
    pending.push_back(expected);
  endtask

  task automatic apply(input logic [15:1] vector, input int known);
    int expected;
    expected = reference(vector);
    if (known >= 0 && expected != known)
      miss($sformatf("reference model gives %0d for %b, expected %0d", expected, vector, known));
    step(vector, expected);
  endtask

  task automatic compare(input int expected);
    if (expected < 0) return;
    checked++;
    if ($isunknown(code)) unknown_outputs++;
    else if (code != expected) miss($sformatf("code %0d, expected %0d", code, expected));
  endtask

  task automatic flush();
    repeat (2) step(t, -1);
  endtask

  // RESET RELEASE NEAR A RISING EDGE
  // The input is held at zero around the release, so the code must read 0 whichever
  // edge the synchroniser takes the release on.
  task automatic release_near_edge(input real offset);
    t = '0;
    @(posedge eclk);
    if (offset < 0.0) begin
      #(PERIOD + offset);
      rst_n = 1'b1;
    end else begin
      #(offset);
      rst_n = 1'b1;
    end
    repeat (8) begin
      @(negedge eclk);
      expect_zero("reset release");
    end
  endtask

  initial begin
    // ASYNCHRONOUS ASSERTION WITHOUT CLOCK
    #1;
    rst_n = 1'b0;
    watching = 1'b1;
    #0.5;
    expect_zero("reset without clock");

    // RESET HELD WITH CLOCK AND DATA
    #1;
    clock_on = 1'b1;
    repeat (6) begin
      @(negedge eclk);
      t = 15'h7fff;
      expect_zero("reset held");
      @(posedge eclk);
      #(PERIOD / 4);
      expect_zero("reset held");
    end

    // RELEASE 2 PS BEFORE A RISING EDGE
    release_near_edge(-0.002);

    // EVERY INPUT, THEN THE BUBBLE IN BOTH BIT ORDERS
    for (int vector = 0; vector < SWEEP; vector++) apply(vector[14:0], -1);
    apply(BUBBLE, 8);
    apply(reversed(BUBBLE), 8);
    flush();

    // ASYNCHRONOUS ASSERTION MID-CYCLE
    apply(15'h7fff, 15);
    flush();
    @(posedge eclk);
    #(PERIOD * 0.3);
    rst_n = 1'b0;
    #0.1;
    expect_zero("reset assertion mid-cycle");
    repeat (3) begin
      @(negedge eclk);
      expect_zero("reset held");
    end

    // RELEASE 2 PS AFTER A RISING EDGE
    release_near_edge(0.002);
    for (int vector = 0; vector < RESTART; vector++) apply(15'h7fff >> vector, -1);
    flush();

    // SYNCHRONISER LATENCY
    // Released a quarter period before a rising edge with every input high, the first
    // code of 15 must come on the fourth rising edge, two edges later than without the
    // synchroniser.
    @(negedge eclk);
    #(PERIOD * 0.1);
    rst_n = 1'b0;
    t = 15'h7fff;
    pending.delete();
    @(negedge eclk);
    #(PERIOD / 4);
    rst_n = 1'b1;
    repeat (3) begin
      @(negedge eclk);
      expect_zero("synchroniser release");
    end
    @(negedge eclk);
    compare(15);

    if (checked < PLANNED) begin
      $display("only %0d of %0d vectors checked", checked, PLANNED);
      failures += PLANNED - checked;
    end
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("vectors = %0d", checked);
    $finish(0);
  end

  // WATCHDOG
  initial begin
    #(PERIOD * (PLANNED + 200));
    $display("simulation did not finish");
    $display("failures = %0d", failures + (checked < PLANNED ? PLANNED - checked : 1));
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("vectors = %0d", checked);
    $finish(0);
  end

endmodule
