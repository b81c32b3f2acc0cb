// bf33_frz16 handshake testbench
`timescale 1ns/1ps

// Poll one condition every step and give up after STEP_LIMIT steps, so a deadlock ends the run by
// a count of simulated steps and names the wait that stalled.
`define AWAIT(condition, what) \
  begin \
    steps = 0; \
    while (!(condition) && steps < STEP_LIMIT) begin \
      #(STEP); \
      steps = steps + 1; \
    end \
    if (!(condition)) stall(what); \
  end

module frz16_handshake;
  localparam integer CHAIN_LIMIT = 1024;

  // A wait of 20 ns is a stall. The longest wait of a normal cycle, from req to the fall of fack
  // through bf33_dly_1, takes about 3.5 ns with these models.
  localparam integer STEP_LIMIT = 20000;
  localparam real STEP = 0.001;
  localparam real SETTLE = 0.5;
  localparam real RESET_SPAN = 5.0;
  localparam real RESET_REACTION = 2.0;
  localparam real HOLD_SPAN = 5.0;
  localparam real ABORT_SPAN = 2.0;
  localparam real PLAIN_SETTLE = 2.0;
  localparam integer PROGRESS_EVERY = 40;

  reg [1:0] a;
  reg [1:0] b;
  reg frz;
  reg req;
  reg hold;
  reg rst;
  wire [3:0] y;
  wire fack;
  wire rdy;
  wire hgnt;

  bf33_frz16 dut (.a(a), .b(b), .frz(frz), .req(req), .hold(hold), .rst(rst),
                  .y(y), .fack(fack), .rdy(rdy), .hgnt(hgnt));

  // C net of the frozen gates, named by the pytest from the macro description
  wire control = dut.`CONTROL_NET;

  reg [3:0] chain [0:CHAIN_LIMIT - 1];
  string chain_file;
  string case_name;
  integer chain_length;
  integer index;
  integer steps;
  integer cycles;
  integer chain_cycles;
  integer checks;
  integer failures;
  integer stalls;
  reg [3:0] expected;
  reg [3:0] y_seen;
  reg watching;
  reg expect_released;
  reg expect_ready;
  reg expect_no_hold;

  // reports
  task fail(input string message);
    begin
      failures = failures + 1;
      $display("FAIL case=%s cycle=%0d time=%0.3f %s", case_name, cycles + 1, $realtime, message);
    end
  endtask

  task summary;
    $display("SUMMARY cycles=%0d chain_cycles=%0d checks=%0d failures=%0d stalls=%0d time=%0.3f",
             cycles, chain_cycles, checks, failures, stalls, $realtime);
  endtask

  task stall(input string what);
    begin
      stalls = stalls + 1;
      $display("STALL case=%s cycle=%0d time=%0.3f steps=%0d wait=%s", case_name, cycles + 1, $realtime, steps, what);
      summary;
      $finish(0);
    end
  endtask

  task begin_case(input string name);
    begin
      case_name = name;
      $display("CASE name=%s time=%0.3f", name, $realtime);
    end
  endtask

  task check(input condition, input string message);
    begin
      checks = checks + 1;
      if (!condition) fail(message);
    end
  endtask

  // C high and fack low while expect_released is set
  always @(control or fack or expect_released)
    if (expect_released && (control !== 1'b1 || fack !== 1'b0))
      fail($sformatf("C = %b and fack = %b where the cluster must stay released", control, fack));

  // rdy high while expect_ready is set
  always @(rdy or expect_ready)
    if (expect_ready && rdy !== 1'b1)
      fail($sformatf("rdy = %b where it must stay high", rdy));

  // hgnt low while expect_no_hold is set
  always @(hgnt or expect_no_hold)
    if (expect_no_hold && hgnt !== 1'b0)
      fail($sformatf("hgnt = %b while the freeze holds the mutex", hgnt));

  // Once sampled, y holds until the next launch. A bit of a frozen gate whose output would float
  // low reads x in these models, so a bit may go unknown while C is low, never while C is high, and
  // a known bit must keep its sampled level.
  always @(y) begin : output_watch
    integer bit_index;
    if (watching)
      for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1)
        if (y[bit_index] !== y_seen[bit_index]) begin
          if (y[bit_index] !== 1'b0 && y[bit_index] !== 1'b1) begin
            if (control !== 1'b0)
              fail($sformatf("y[%0d] went to %b while C = %b, after the sample", bit_index, y[bit_index], control));
          end else if (y[bit_index] !== expected[bit_index]) begin
            fail($sformatf("y[%0d] went to %b after the sample, expected %b", bit_index, y[bit_index], expected[bit_index]));
          end
        end
    y_seen = y;
  end

  // handshake steps
  task freeze;
    begin
      `AWAIT(rdy === 1'b1, "rdy to rise")
      frz = 1'b1;
      `AWAIT(fack === 1'b1, "fack to rise")
    end
  endtask

  task launch(input [3:0] value);
    begin
      watching = 1'b0;
      {b, a} = value;
      req = 1'b1;
      expected = b * a;
    end
  endtask

  task sample;
    begin
      #(SETTLE);
      check(y === expected, $sformatf("y = %b after a = %0d and b = %0d, expected %b", y, a, b, expected));
      check(rdy === 1'b0, $sformatf("rdy = %b before the return", rdy));
      watching = 1'b1;
    end
  endtask

  task give_back;
    begin
      frz = 1'b0;
      req = 1'b0;
      cycles = cycles + 1;
    end
  endtask

  task cycle(input [3:0] value);
    begin
      freeze;
      launch(value);
      `AWAIT(fack === 1'b0, "fack to fall")
      sample;
      give_back;
    end
  endtask

  initial begin
    case_name = "setup";
    cycles = 0;
    chain_cycles = 0;
    checks = 0;
    failures = 0;
    stalls = 0;
    watching = 1'b0;
    expect_released = 1'b0;
    expect_ready = 1'b0;
    expect_no_hold = 1'b0;
    rst = 1'b1;
    frz = 1'b0;
    req = 1'b0;
    hold = 1'b0;

    // read the chain of values
    if (!$value$plusargs("chain=%s", chain_file)) begin
      fail("no +chain=FILE");
      summary;
      $finish(0);
    end
    if (!$value$plusargs("values=%d", chain_length) || chain_length < 2 || chain_length > CHAIN_LIMIT) begin
      fail($sformatf("+values= must give 2 to %0d values", CHAIN_LIMIT));
      summary;
      $finish(0);
    end
    $readmemh(chain_file, chain, 0, chain_length - 1);
    for (index = 0; index < chain_length; index = index + 1)
      if (^chain[index] === 1'bx)
        fail($sformatf("value %0d of %s is unreadable", index, chain_file));
    if (failures) begin
      summary;
      $finish(0);
    end
    {b, a} = chain[0];
    expected = b * a;

    // reset: C high, fack and rdy low, then rdy high once rst falls
    begin_case("reset");
    #(RESET_SPAN);
    checks = checks + 1;
    expect_released = 1'b1;
    check(rdy === 1'b0, $sformatf("rdy = %b during reset", rdy));
    #(RESET_SPAN);
    expect_released = 1'b0;
    rst = 1'b0;
    `AWAIT(rdy === 1'b1, "rdy after rst falls")
    check(control === 1'b1 && fack === 1'b0 && hgnt === 1'b0,
          $sformatf("C = %b, fack = %b, hgnt = %b when rdy rises", control, fack, hgnt));
    #(SETTLE);
    check(y === expected, $sformatf("y = %b after reset with a = %0d and b = %0d, expected %b", y, a, b, expected));
    watching = 1'b1;

    // every change of a and b, frz raised again as soon as rdy rises
    begin_case("chain");
    for (index = 1; index < chain_length; index = index + 1) begin
      cycle(chain[index]);
      chain_cycles = chain_cycles + 1;
      if (chain_cycles % PROGRESS_EVERY == 0 || index == chain_length - 1)
        $display("PROGRESS cycles=%0d of=%0d time=%0.3f failures=%0d", chain_cycles, chain_length - 1, $realtime, failures);
    end

    // hold during a freeze: hgnt waits for frz to fall, then the cluster runs as plain gates
    begin_case("hold_during_freeze");
    freeze;
    hold = 1'b1;
    checks = checks + 1;
    expect_no_hold = 1'b1;
    launch(4'd15);
    `AWAIT(fack === 1'b0, "fack to fall")
    sample;
    expect_no_hold = 1'b0;
    give_back;
    `AWAIT(hgnt === 1'b1, "hgnt after frz falls")
    checks = checks + 1;
    expect_released = 1'b1;
    watching = 1'b0;
    {b, a} = 4'd6;
    expected = b * a;
    #(PLAIN_SETTLE);
    check(y === expected, $sformatf("y = %b under hold with a = %0d and b = %0d, expected %b", y, a, b, expected));
    watching = 1'b1;
    hold = 1'b0;
    `AWAIT(hgnt === 1'b0, "hgnt after hold falls")
    expect_released = 1'b0;

    // freeze during a hold: fack waits for hold to fall, then the freeze goes on
    begin_case("freeze_during_hold");
    `AWAIT(rdy === 1'b1, "rdy to rise")
    hold = 1'b1;
    `AWAIT(hgnt === 1'b1, "hgnt after hold rises")
    frz = 1'b1;
    checks = checks + 1;
    expect_released = 1'b1;
    #(HOLD_SPAN);
    expect_released = 1'b0;
    hold = 1'b0;
    `AWAIT(fack === 1'b1, "fack after hold falls")
    check(hgnt === 1'b0, $sformatf("hgnt = %b when fack rises", hgnt));
    launch(4'd10);
    `AWAIT(fack === 1'b0, "fack to fall")
    sample;
    give_back;

    // abort: frz falls without req, C rises and rdy stays high
    begin_case("abort");
    `AWAIT(rdy === 1'b1, "rdy to rise")
    checks = checks + 1;
    expect_ready = 1'b1;
    frz = 1'b1;
    `AWAIT(fack === 1'b1, "fack to rise")
    #(ABORT_SPAN);
    frz = 1'b0;
    `AWAIT(control === 1'b1, "C after frz falls")
    `AWAIT(fack === 1'b0, "fack after frz falls")
    #(SETTLE);
    check(y === expected, $sformatf("y = %b after the abort with a = %0d and b = %0d, expected %b", y, a, b, expected));
    expect_ready = 1'b0;

    // rst during a freeze: C high and fack low while rst is high, then a normal cycle
    begin_case("reset_during_freeze");
    // judge C and fack once rst has passed through the C-element, the NAND and the fack stages
    freeze;
    rst = 1'b1;
    #(RESET_REACTION);
    checks = checks + 1;
    expect_released = 1'b1;
    #(RESET_SPAN);
    frz = 1'b0;
    #(RESET_SPAN);
    expect_released = 1'b0;
    rst = 1'b0;
    `AWAIT(rdy === 1'b1, "rdy after rst falls")
    cycle(4'd5);

    case_name = "end";
    summary;
    $finish(0);
  end
endmodule
