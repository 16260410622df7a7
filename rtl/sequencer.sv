`timescale 1ns / 1ps

// Frame sequencer of the tidal-snap column. A start seen at a clock edge while idle, and
// never during a frame, is registered, and the next edge raises the frame reset
// (t = -1.0 us) and begins a frame of 735 clocks (73.5 us at 10 MHz) that ends with the
// last output slot. One frame counter feeds a decoder of clock windows, and every output
// is the decoder's value for the counter's next state, taken through a register, so no
// line can glitch as the counter steps.
module sequencer #(
    parameter int CHECKS = 3
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    output logic              sleep,
    output logic              strobe,
    output logic              update,
    output logic [CHECKS:1]   write,
    output logic              cond_reset,
    output logic [4:1]        row_reset,
    output logic [4:1]        select,
    output logic              bias_on,
    output logic [4:1]        sample_signal,
    output logic [4:1]        sample_reset,
    output logic              clear,
    output logic [4:1]        read,
    output logic              valid
);

  // Clock counts from the rise of the frame reset, 10 clocks a microsecond. The
  // exposure starts at 10 (t = 0 us) and lasts 640 clocks.
  localparam int EXPOSURE = 10;
  localparam int PERIOD = 640;
  localparam int READOUT = EXPOSURE + 630;
  localparam int FRAME_END = EXPOSURE + 725;

  if (CHECKS < 1 || CHECKS > 5) begin : checks_out_of_range
    $error("sequencer: CHECKS must be 1 to 5, the last check must end before the readout");
  end

  logic        launch;
  logic        running;
  logic [9:0]  count;
  logic        running_next;
  logic [9:0]  count_next;

  // start register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) launch <= 1'b0;
    else launch <= start && !running && !launch;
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

  // Check k decides at T (1 - 2^-k) into the exposure.
  function automatic int check_time(input int k);
    return EXPOSURE + PERIOD - (PERIOD >> k);
  endfunction

  // A conditional reset lasts 600 ns, but the fifth check's would end on the clock edge
  // that turns the column bias on. We end that one a clock early, because a reset of
  // 500 ns is still longer than the 400 ns delta reset.
  function automatic int reset_end(input int k);
    return (check_time(k) + 10 < READOUT) ? check_time(k) + 10 : READOUT - 1;
  endfunction

  logic              sleep_d, strobe_d, update_d, cond_reset_d, bias_on_d, clear_d, valid_d;
  logic [CHECKS:1]   write_d;
  logic [4:1]        row_reset_d, select_d, sample_signal_d, sample_reset_d, read_d;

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
      for (int k = 1; k <= CHECKS; k++) begin
        if (in_window(count_next, check_time(k) - 3, check_time(k) + 4)) sleep_d = 1'b0;
        if (in_window(count_next, check_time(k), check_time(k) + 4)) strobe_d = 1'b1;
        if (in_window(count_next, check_time(k) + 1, check_time(k) + 2)) update_d = 1'b1;
        if (in_window(count_next, check_time(k) + 2, check_time(k) + 3)) write_d[k] = 1'b1;
        if (in_window(count_next, check_time(k) + 4, reset_end(k))) cond_reset_d = 1'b1;
      end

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
