`timescale 1ns / 1fs

// d_cosim fills a port vector from its most significant bit, so the first node of each list in
// the SPICE view lands on bit 4 of inputs and bit 25 of outputs.
module lifecap_sequencer_cosim (
    input  wire [4:0]  inputs,
    output wire [25:0] outputs
);

  wire [15:0] sel;

  lifecap_sequencer sequencer (
      .clk(inputs[4]),
      .rst_n(inputs[3]),
      .wake(inputs[2]),
      .tm(inputs[1]),
      .strobe(inputs[0]),
      .pd(outputs[25]),
      .sel(sel),
      .reset(outputs[8]),
      .sample(outputs[7]),
      .sample_wide(outputs[6]),
      .hold(outputs[5]),
      .ref_vref1(outputs[4]),
      .ref_vcm(outputs[3]),
      .valid(outputs[2]),
      .frame(outputs[1]),
      .busy(outputs[0])
  );

  // sel0 comes first in the node list
  genvar unit;
  generate
    for (unit = 0; unit < 16; unit++) begin : unit_select
      assign outputs[24 - unit] = sel[unit];
    end
  endgenerate

endmodule
