`timescale 1ns / 1ps

// Frame sequencer of the tidal-snap column. A start seen at a clock edge while idle, and
// never during a frame, is registered together with checks5, the frame's mode, and the next
// edge raises the frame reset (t = -1.0 us) and begins a frame of 735 clocks (73.5 us at
// 10 MHz) that ends with the last output slot. With checks5 low the frame checks three times
// and then runs a clearing cycle that writes e4 = e5 = 0, and with checks5 high it checks five
// times, the last two on a 0.5 us cycle. One frame counter feeds a decoder of clock windows,
// and every output is the decoder's value for the counter's next state, taken through a
// register, so no line can glitch as the counter steps.
module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        checks5,
    output logic        sleep,
    output logic        strobe,
    output logic        update,
    output logic [5:1]  write,
    output logic        cond_reset,
    output logic [4:1]  row_reset,
    output logic [4:1]  select,
    output logic        bias_on,
    output logic [4:1]  sample_signal,
    output logic [4:1]  sample_reset,
    output logic        clear,
    output logic [4:1]  read,
    output logic        valid
);

  // Clock counts from the rise of the frame reset, 10 clocks a microsecond, so time t of
  // the timing table is count 10 t + 10. The exposure starts at 10 (t = 0 us).
  localparam int EXPOSURE = 10;
  localparam int READOUT = EXPOSURE + 630;
  localparam int FRAME_END = EXPOSURE + 725;

  // check times
  localparam int CHECK1 = EXPOSURE + 320;
  localparam int CHECK2 = EXPOSURE + 480;
  localparam int CHECK3 = EXPOSURE + 560;
  localparam int CLEARING = EXPOSURE + 574;
  localparam int CHECK4 = EXPOSURE + 602;
  localparam int CHECK5 = EXPOSURE + 624;

  // strobe and conditional reset lengths in clocks
  localparam int LONG_STROBE = 4;
  localparam int LONG_RESET = 6;
  localparam int SHORT_STROBE = 3;
  localparam int SHORT_RESET = 2;

  logic        launch;
  logic        five;
  logic        running;
  logic [9:0]  count;
  logic        running_next;
  logic [9:0]  count_next;
  logic        accept;

  // start and mode registers
  assign accept = start && !running && !launch;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      launch <= 1'b0;
      five <= 1'b0;
    end else begin
      launch <= accept;
      if (accept) five <= checks5;
    end
  end

  // frame counter
  always_comb begin
    running_next = running;
    count_next = count;
    if (!running) begin
      if (launch) begin
        running_next = 1'b1;
        count_next = '0;
      end
    end else if (count == 10'(FRAME_END - 1)) begin
      running_next = 1'b0;
      count_next = '0;
    end else begin
      count_next = count + 10'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running <= 1'b0;
      count <= '0;
    end else begin
      running <= running_next;
      count <= count_next;
    end
  end

  // decoder
  function automatic logic in_window(input logic [9:0] now, input int first, input int last);
    return int'(now) >= first && int'(now) < last;
  endfunction

  // One check cycle: awake from 300 ns before the strobe to its end, update and write one
  // clock each, then the conditional reset. Bits, MSB first: awake, strobe, update, write,
  // reset.
  function automatic logic [4:0] check_cycle(input logic [9:0] now, input int check,
                                             input int strobe_clocks, input int reset_clocks);
    return {in_window(now, check - 3, check + strobe_clocks),
            in_window(now, check, check + strobe_clocks),
            in_window(now, check + 1, check + 2),
            in_window(now, check + 2, check + 3),
            in_window(now, check + strobe_clocks, check + strobe_clocks + reset_clocks)};
  endfunction

  // Checks 1 to 3 in both modes, then checks 4 and 5 or the clearing cycle (6), which
  // writes both of the five-check mode's bits at once.
  logic [6:1]  awake, strobing, updating, writing, resetting;

  assign {awake[1], strobing[1], updating[1], writing[1], resetting[1]}
      = check_cycle(count_next, CHECK1, LONG_STROBE, LONG_RESET);
  assign {awake[2], strobing[2], updating[2], writing[2], resetting[2]}
      = check_cycle(count_next, CHECK2, LONG_STROBE, LONG_RESET);
  assign {awake[3], strobing[3], updating[3], writing[3], resetting[3]}
      = check_cycle(count_next, CHECK3, LONG_STROBE, LONG_RESET);
  assign {awake[4], strobing[4], updating[4], writing[4], resetting[4]}
      = five ? check_cycle(count_next, CHECK4, SHORT_STROBE, SHORT_RESET) : '0;
  assign {awake[5], strobing[5], updating[5], writing[5], resetting[5]}
      = five ? check_cycle(count_next, CHECK5, SHORT_STROBE, SHORT_RESET) : '0;
  assign {awake[6], strobing[6], updating[6], writing[6], resetting[6]}
      = five ? '0 : check_cycle(count_next, CLEARING, LONG_STROBE, 0);

  logic [5:1]  exponent_writes;

  assign exponent_writes = {writing[5] | writing[6], writing[4] | writing[6], writing[3:1]};

  logic        sleep_d, strobe_d, update_d, cond_reset_d, bias_on_d, clear_d, valid_d;
  logic [5:1]  write_d;
  logic [4:1]  row_reset_d, select_d, sample_signal_d, sample_reset_d, read_d;

  always_comb begin
    sleep_d = 1'b1;
    strobe_d = 1'b0;
    update_d = 1'b0;
    write_d = '0;
    cond_reset_d = 1'b0;
    row_reset_d = '0;
    select_d = '0;
    bias_on_d = 1'b0;
    sample_signal_d = '0;
    sample_reset_d = '0;
    clear_d = 1'b0;
    read_d = '0;

    if (running_next) begin
      // frame reset, all rows
      if (in_window(count_next, 0, EXPOSURE + 1)) row_reset_d = '1;

      // checks
      sleep_d = ~|awake;
      strobe_d = |strobing;
      update_d = |updating;
      write_d = exponent_writes;
      cond_reset_d = |resetting;

      // readout bias
      bias_on_d = in_window(count_next, READOUT, READOUT + 55);

      // Signal burst in 300 ns steps, then one delta reset slot of 800 ns a pixel.
      // Each select stays high until the next one rises, so the column is always driven
      // while a sample is held.
      for (int p = 1; p <= 4; p++) begin
        if (in_window(count_next, READOUT + 8 + 3 * (p - 1), READOUT + 10 + 3 * (p - 1)))
          sample_signal_d[p] = 1'b1;
        if (in_window(count_next, READOUT + 22 + 8 * (p - 1), READOUT + 26 + 8 * (p - 1)))
          row_reset_d[p] = 1'b1;
        if (in_window(count_next, READOUT + 27 + 8 * (p - 1), READOUT + 30 + 8 * (p - 1)))
          sample_reset_d[p] = 1'b1;
        if (in_window(count_next, READOUT + 55 + 10 * (p - 1), READOUT + 56 + 10 * (p - 1)))
          clear_d = 1'b1;
        if (in_window(count_next, READOUT + 57 + 10 * (p - 1), READOUT + 65 + 10 * (p - 1)))
          read_d[p] = 1'b1;
      end
      select_d[1] = in_window(count_next, READOUT + 8, READOUT + 11)
                 || in_window(count_next, READOUT + 27, READOUT + 35);
      select_d[2] = in_window(count_next, READOUT + 11, READOUT + 14)
                 || in_window(count_next, READOUT + 35, READOUT + 43);
      select_d[3] = in_window(count_next, READOUT + 14, READOUT + 17)
                 || in_window(count_next, READOUT + 43, READOUT + 51);
      select_d[4] = in_window(count_next, READOUT + 17, READOUT + 27)
                 || in_window(count_next, READOUT + 51, READOUT + 55);
    end
    valid_d = |read_d;
  end

  // output registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sleep <= 1'b1;
      strobe <= 1'b0;
      update <= 1'b0;
      write <= '0;
      cond_reset <= 1'b0;
      row_reset <= '0;
      select <= '0;
      bias_on <= 1'b0;
      sample_signal <= '0;
      sample_reset <= '0;
      clear <= 1'b0;
      read <= '0;
      valid <= 1'b0;
    end else begin
      sleep <= sleep_d;
      strobe <= strobe_d;
      update <= update_d;
      write <= write_d;
      cond_reset <= cond_reset_d;
      row_reset <= row_reset_d;
      select <= select_d;
      bias_on <= bias_on_d;
      sample_signal <= sample_signal_d;
      sample_reset <= sample_reset_d;
      clear <= clear_d;
      read <= read_d;
      valid <= valid_d;
    end
  end

endmodule
