`timescale 1ns / 1ps

// Sequencer for the co-simulated column benches, with its 10 MHz clock made here.
module cosim_top #(
    // The d_cosim instance holds every output change for this long, one largest time step
    // and a margin, and the deck sets it when it builds the sequencer. The clock therefore
    // rises this long before each mark of the timing table.
    parameter int OUTPUT_DELAY_NS = 60
) (
    // {rst_n, start, checks5}, listed in this order in the d_cosim instance
    input  logic [2:0]  controls,
    // The concatenation below, left to right, in the order of the d_cosim instance.
    // d_cosim gives the first node of a vector port its leftmost bit.
    output logic [31:0] lines
);

  localparam int PERIOD_NS = 100;
  localparam int FIRST_EDGE_NS = (PERIOD_NS - OUTPUT_DELAY_NS % PERIOD_NS) % PERIOD_NS;

  logic clk;
  logic sleep, strobe, update, cond_reset, bias_on, clear, valid;
  logic [5:1] write;
  logic [4:1] row_reset, select, sample_signal, sample_reset, read;

  initial begin
    clk = 1'b0;
    #(FIRST_EDGE_NS);
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2);
      clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  sequencer sequencer (
      .clk,
      .rst_n(controls[2]),
      .start(controls[1]),
      .checks5(controls[0]),
      .sleep,
      .strobe,
      .update,
      .write,
      .cond_reset,
      .row_reset,
      .select,
      .bias_on,
      .sample_signal,
      .sample_reset,
      .clear,
      .read,
      .valid
  );

  assign lines = {sleep, strobe, update, write[1], write[2], write[3], write[4], write[5],
                  cond_reset,
                  row_reset[1], row_reset[2], row_reset[3], row_reset[4],
                  select[1], select[2], select[3], select[4], bias_on,
                  sample_signal[1], sample_signal[2], sample_signal[3], sample_signal[4],
                  sample_reset[1], sample_reset[2], sample_reset[3], sample_reset[4],
                  clear, read[1], read[2], read[3], read[4], valid};

endmodule
