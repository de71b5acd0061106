// Sequencer that never drives RDY

module bor_seq (
  input  logic CLK,
  input  logic PG,
  output wire  RDY
);

endmodule
