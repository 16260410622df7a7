`timescale 1ns / 1ps

// Self-checking testbench of the sequencer against the frame timing tables of both modes
module sequencer_tb;

  localparam int LINES = 32;
  localparam int MODES = 2;
  localparam int MOST_CHECKS = 5;
  localparam int MOST_PULSES = 8;
  localparam int PERIOD_NS = 100;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        checks5 = 1'b0;
  logic        sleep, strobe, update, cond_reset, bias_on, clear, valid;
  logic [5:1]  write;
  logic [4:1]  row_reset, select, sample_signal, sample_reset, read;

  sequencer dut (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  // every output in one vector, in the order of line_name
  wire [LINES-1:0] outputs = {valid, read, clear, sample_reset, sample_signal, bias_on, select,
                              row_reset, cond_reset, write, update, strobe, sleep};

  function automatic string line_name(input int index);
    if (index == 0) return "sleep";
    if (index == 1) return "strobe";
    if (index == 2) return "update";
    if (index < 8) return $sformatf("write%0d", index - 2);
    index -= 8;
    if (index == 0) return "cond_reset";
    if (index < 5) return $sformatf("row_reset%0d", index);
    if (index < 9) return $sformatf("select%0d", index - 4);
    if (index == 9) return "bias_on";
    if (index < 14) return $sformatf("sample_signal%0d", index - 9);
    if (index < 18) return $sformatf("sample_reset%0d", index - 13);
    if (index == 18) return "clear";
    if (index < 23) return $sformatf("read%0d", index - 18);
    if (index == 23) return "valid";
    return "none";
  endfunction

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0d ns: %s", $time, message);
  endtask

  function automatic string us(input int ns);
    return $sformatf("%0.1f us", ns / 1000.0);
  endfunction

  // reference from the timing tables, indexed by the checks5 level of the mode
  int  clock_ns = 0;
  int  exposure_ns = 0;
  logic [LINES-1:0] idle = 'x;
  int  check_count [MODES];
  int  check_ns [MODES][MOST_CHECKS];
  int  pulse_count [MODES][LINES];
  int  pulse_start [MODES][LINES][MOST_PULSES];
  int  pulse_end [MODES][LINES][MOST_PULSES];
  int  last_edge_ns [MODES];

  // expected levels after each clock edge of the frame, from -1.0 us of the table on
  localparam int STEPS = 800;
  logic [LINES-1:0] expected_step [MODES][STEPS];

  function automatic int line_index(input string name);
    for (int index = 0; index < LINES; index++)
      if (line_name(index) == name) return index;
    return -1;
  endfunction

  task automatic reference_clock(input int ns);
    clock_ns = ns;
  endtask

  task automatic reference_exposure(input int ns);
    exposure_ns = ns;
  endtask

  task automatic reference_idle(input string name, input int level);
    int index = line_index(name);
    if (index < 0) fail({"the reference names an unknown line ", name});
    else idle[index] = level[0];
  endtask

  task automatic reference_check(input int mode, input int k, input int ns);
    if (mode < 0 || mode >= MODES || k < 1 || k > MOST_CHECKS)
      fail($sformatf("the reference gives check %0d of mode %0d", k, mode));
    else begin
      check_ns[mode][k - 1] = ns;
      if (k > check_count[mode]) check_count[mode] = k;
    end
  endtask

  task automatic reference_pulse(input int mode, input string name, input int first, input int last);
    int index = line_index(name);
    if (mode < 0 || mode >= MODES) fail($sformatf("the reference names mode %0d", mode));
    else if (index < 0) fail({"the reference names an unknown line ", name});
    else if (pulse_count[mode][index] == MOST_PULSES) fail({"too many pulses on ", name});
    else begin
      pulse_start[mode][index][pulse_count[mode][index]] = first;
      pulse_end[mode][index][pulse_count[mode][index]] = last;
      pulse_count[mode][index]++;
      if (last > last_edge_ns[mode]) last_edge_ns[mode] = last;
    end
  endtask

  task automatic expand_reference(input int mode);
    for (int step = 0; step < STEPS; step++) expected_step[mode][step] = idle;
    for (int index = 0; index < LINES; index++)
      for (int pulse = 0; pulse < pulse_count[mode][index]; pulse++)
        for (int ns = pulse_start[mode][index][pulse]; ns < pulse_end[mode][index][pulse];
             ns += PERIOD_NS)
          if (ns >= -1000 && ns < STEPS * PERIOD_NS - 1000)
            expected_step[mode][(ns + 1000) / PERIOD_NS][index] = ~idle[index];
    if (last_edge_ns[mode] + 1000 >= STEPS * PERIOD_NS)
      fail($sformatf("the reference of mode %0d runs past the bench's frame", mode));
  endtask

  initial begin : load_reference
    for (int mode = 0; mode < MODES; mode++) begin
      check_count[mode] = 0;
      last_edge_ns[mode] = 0;
      for (int index = 0; index < LINES; index++) pulse_count[mode][index] = 0;
    end
    `include "frame_reference.svh"
    if (clock_ns != PERIOD_NS) fail($sformatf("the reference's clock is %0d ns", clock_ns));
    if (exposure_ns <= 0) fail("the reference gives no exposure");
    if (check_count[0] != 3 || check_count[1] != 5)
      fail($sformatf("the reference has %0d and %0d checks, not 3 and 5", check_count[0],
                     check_count[1]));
    for (int index = 0; index < LINES; index++) begin
      if ($isunknown(idle[index])) fail({"the reference has no idle level for ", line_name(index)});
      for (int mode = 0; mode < MODES; mode++)
        if (pulse_count[mode][index] == 0)
          fail($sformatf("the reference has no pulse on %s in mode %0d", line_name(index), mode));
    end
    for (int mode = 0; mode < MODES; mode++) expand_reference(mode);
  end

  function automatic logic [LINES-1:0] expected_at(input int mode, input int ns);
    int step = (ns + 1000) / PERIOD_NS;
    return ns < -1000 || step >= STEPS ? idle : expected_step[mode][step];
  endfunction

  // The edge that raises the frame reset is t = -1.0 us of the table.
  bit  in_frame = 0;
  int  frame_mode = 0;
  time origin = 0;

  function automatic int table_ns();
    return int'($time - origin) - 1000;
  endfunction

  // comparison after every clock edge
  logic [LINES-1:0] expected;
  logic [LINES-1:0] mismatched = '0;

  always @(posedge clk) begin
    #1;
    expected = in_frame ? expected_at(frame_mode, table_ns()) : idle;
    if ($isunknown(outputs)) fail($sformatf("unknown output %b", outputs));
    if ((outputs ^ expected) & ~mismatched)
      for (int index = 0; index < LINES; index++)
        if (outputs[index] !== expected[index] && !mismatched[index]) begin
          if (in_frame)
            fail($sformatf("%s is %b from %s of a frame with checks5 = %0d, the table has %b",
                           line_name(index), outputs[index], us(table_ns()), frame_mode,
                           expected[index]));
          else
            fail($sformatf("%s is %b outside a frame", line_name(index), outputs[index]));
        end
    mismatched = outputs ^ expected;
    if (valid !== |read) fail($sformatf("valid is %b with read at %b", valid, read));
  end

  // Registered outputs move only on a clock edge, or when the reset is asserted.
  always @(outputs)
    if ($time % PERIOD_NS != PERIOD_NS / 2 && rst_n === 1'b1)
      fail($sformatf("outputs moved between clock edges, to %b", outputs));

  // clear then read in each output slot
  time clear_fall = 0;
  int  slots = 0;

  always @(negedge clear) clear_fall = $time;

  for (genvar p = 1; p <= 4; p++) begin : slot
    always @(posedge read[p]) begin
      slots++;
      if (clear !== 1'b0) fail($sformatf("read%0d rises while clear is high", p));
      if ($time - clear_fall != 100)
        fail($sformatf("read%0d rises %0d ns after clear falls, not 100 ns", p, $time - clear_fall));
      if (read & ~(4'b1 << (p - 1))) fail($sformatf("read%0d rises while %b are high", p, read));
    end
  end

  // check times and the end of the last conditional reset
  int  strobes = 0;
  int  strobe_rise [MOST_PULSES];
  int  reset_fall = 0;
  int  bias_rise = 0;

  always @(posedge strobe)
    if (in_frame && strobes < MOST_PULSES) strobe_rise[strobes++] = table_ns();
  always @(negedge cond_reset) if (in_frame) reset_fall = table_ns();
  always @(posedge bias_on) if (in_frame) bias_rise = table_ns();

  task automatic check_frame();
    int mode = frame_mode;
    int cycles = pulse_count[mode][line_index("strobe")];
    if (strobes != cycles)
      fail($sformatf("%0d strobes in a frame with checks5 = %0d, not %0d", strobes, mode, cycles));
    for (int k = 1; k <= check_count[mode] && k <= strobes; k++)
      if (strobe_rise[k - 1] != check_ns[mode][k - 1])
        fail($sformatf("check %0d at %s with checks5 = %0d, not at %s", k, us(strobe_rise[k - 1]),
                       mode, us(check_ns[mode][k - 1])));
    if (bias_rise == 0) fail("bias_on never rose");
    else if (reset_fall >= bias_rise)
      fail($sformatf("the last conditional reset ends at %s, not before bias_on rises at %s",
                     us(reset_fall), us(bias_rise)));
    if (slots != 4) fail($sformatf("%0d output slots in the frame, not 4", slots));
  endtask

  // Start and checks5 are driven between clock edges. The edge that sees start takes the
  // mode, the next one raises the frame reset, and the comparison counts from there.
  task automatic run_frame(input int cycles, input int mode);
    strobes = 0;
    slots = 0;
    reset_fall = 0;
    bias_rise = 0;
    @(negedge clk);
    origin = $time + PERIOD_NS / 2 + PERIOD_NS;
    in_frame = 1;
    frame_mode = mode;
    checks5 = mode[0];
    start = 1'b1;
    repeat (cycles) @(negedge clk);
    start = 1'b0;
  endtask

  task automatic wait_until(input int ns);
    #(origin + 1000 + ns - $time);
  endtask

  task automatic finish_frame();
    wait_until(last_edge_ns[frame_mode] + 5000);
    check_frame();
  endtask

  task automatic check_idle(input string when);
    if ($isunknown(outputs)) fail($sformatf("unknown output %s: %b", when, outputs));
    else if (outputs !== idle) fail($sformatf("outputs %s are %b, not idle %b", when, outputs, idle));
  endtask

  initial begin
    // reset at power-up
    #10 rst_n = 1'b0;
    #5 check_idle("in reset");
    #1010 rst_n = 1'b1;
    #3000 check_idle("after reset");

    // Frame 1, three checks. checks5 rises before check 1, and a second start comes in the
    // middle and another in the last clock, none of which may change the frame.
    run_frame(1, 0);
    wait_until(30000 + 20);
    checks5 = 1'b1;
    wait_until(40000 + 20);
    start = 1'b1;
    #100 start = 1'b0;
    wait_until(last_edge_ns[0] - 80);
    start = 1'b1;
    #100 start = 1'b0;
    finish_frame();

    // Frame 2, five checks from a start held for three clocks. checks5 falls one clock
    // after the edge that takes start, while start is still high, and stays low.
    fork
      run_frame(3, 1);
      begin
        @(posedge start);
        @(negedge clk);
        checks5 = 1'b0;
      end
    join
    finish_frame();

    // frame 3, three checks again
    run_frame(1, 0);
    finish_frame();

    // Frame 4, five checks, reset inside check 4 while strobe and write4 are high
    run_frame(1, 1);
    wait_until(check_ns[1][3] + 250);
    if (strobe !== 1'b1 || sleep !== 1'b0 || write[4] !== 1'b1)
      fail("the reset test is not inside check 4 with write4 high");
    rst_n = 1'b0;
    in_frame = 0;
    #2 check_idle("right after the reset");
    #300 check_idle("in reset");
    rst_n = 1'b1;
    #5000 check_idle("after the reset");

    // frames 5 and 6 after the reset, in both modes
    run_frame(1, 1);
    finish_frame();
    run_frame(1, 0);
    finish_frame();

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
