// Sequencer that does not compile

module bor_seq (
  input  logic CLK,
  input  logic PG,
  output logic RDY
);

  assign RDY = stages[3]

endmodule
