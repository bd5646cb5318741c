// Self-checking bench of trim_decoder: every code, and every code after every other
`timescale 1ns / 1ps

module trim_decoder_tb;

  logic trim1, trim0;
  logic en0, en1, en2, off;

  trim_decoder dut (
      .TRIM0(trim0),
      .TRIM1(trim1),
      .EN0(en0),
      .EN1(en1),
      .EN2(en2),
      .OFF(off)
  );

  // reference table, {EN2, EN1, EN0, OFF} by code {TRIM1, TRIM0}
  logic [3:0] expected[4];
  initial begin
    expected[2'b00] = 4'b0001;
    expected[2'b01] = 4'b0010;
    expected[2'b10] = 4'b0110;
    expected[2'b11] = 4'b1110;
  end

  int checks = 0;
  int failures = 0;

  task automatic apply(input logic [1:0] code);
    logic [3:0] seen;
    {trim1, trim0} = code;
    #1;
    seen = {en2, en1, en0, off};
    checks++;
    if (seen !== expected[code]) begin
      failures++;
      $display("FAIL code %b: {EN2, EN1, EN0, OFF} = %b, expected %b", code, seen, expected[code]);
    end
  endtask

  initial begin
    // every code on its own
    for (int code = 0; code < 4; code++) apply(code[1:0]);

    // Every ordered pair of codes is walked as well, so that any state held
    // in the netlist shows up as a wrong output.
    for (int from = 0; from < 4; from++)
      for (int to = 0; to < 4; to++) begin
        apply(from[1:0]);
        apply(to[1:0]);
      end

    $display("RESULT trim_decoder_tb checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
