// Reset release sequencer

module bor_seq (
  input  logic CLK,
  input  logic PG,
  output logic RDY
);

  logic [3:0] stages;

  // Shift ones in, clear at once while power is not good
  always_ff @(posedge CLK or negedge PG) begin
    if (!PG)
      stages <= 4'b0000;
    else
      stages <= {stages[2:0], 1'b1};
  end

  assign RDY = stages[3];

endmodule
