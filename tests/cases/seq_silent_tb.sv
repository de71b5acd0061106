// Bench without figures

module seq_tb;

  initial begin
    $display("bench ran");
    $finish(0);
  end

endmodule
