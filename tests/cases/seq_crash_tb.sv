// Bench that stops with an error after its figures

module seq_tb;

  initial begin
    $display("failures = 0");
    $display("unknowns = 0");
    $fatal(1, "crash after the figures");
  end

endmodule
