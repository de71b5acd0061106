// Reset release sequencer

module bor_seq (
  input  logic CLK,
  input  logic PG,
  output logic RDY
);

  logic [3:0] stages;

  // Shift PG in, clear at once while power is not good. The first stage takes PG rather than a
  // constant one, because the kit's dfrtp passes a held one straight to Q when its reset is
  // released while CLK is high, which would release after three edges.
  always_ff @(posedge CLK or negedge PG) begin
    if (!PG)
      stages <= 4'b0000;
    else
      stages <= {stages[2:0], PG};
  end

  assign RDY = stages[3];

endmodule
