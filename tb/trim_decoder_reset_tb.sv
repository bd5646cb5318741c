// Reset test of trim_decoder: pins unknown at power-up, then driven or left open
`timescale 1ns / 1ps

module trim_decoder_reset_tb;

  // The pads carry a weak pull-up on TRIM1 and a weak pull-down on TRIM0, so
  // an open pin (z from the bench) reads as code 10.
  tri1 trim1;
  tri0 trim0;
  logic drive1, drive0;
  assign trim1 = drive1;
  assign trim0 = drive0;

  logic en0, en1, en2, off;

  trim_decoder dut (
      .TRIM0(trim0),
      .TRIM1(trim1),
      .EN0(en0),
      .EN1(en1),
      .EN2(en2),
      .OFF(off)
  );

  int checks = 0;
  int failures = 0;

  // Icarus 13 returns 1 from $isunknown on a concatenation of known bits, so the
  // reduction XOR, which is x for any x or z bit, is used instead.
  function automatic logic unknown(input logic [3:0] value);
    return (^value) === 1'bx;
  endfunction

  // Set once the inputs are known and have settled. Any later change of an
  // output to x or z is a failure, not only the value at the sample time.
  logic settled = 1'b0;

  always @(en0, en1, en2, off)
    if (settled && unknown({en2, en1, en0, off})) begin
      failures++;
      $display("FAIL at %0t ns: {EN2, EN1, EN0, OFF} = %b with known inputs", $time, {en2, en1, en0, off});
    end

  task automatic power_up;
    settled = 1'b0;
    {drive1, drive0} = 2'bxx;
    #5;
  endtask

  task automatic settle_and_check(input string name, input logic [3:0] expected);
    #1;
    if (unknown({2'b00, trim1, trim0})) begin
      failures++;
      $display("FAIL %s: pins read %b", name, {trim1, trim0});
    end
    settled = 1'b1;
    checks++;
    if (unknown({en2, en1, en0, off})) begin
      failures++;
      $display("FAIL %s: {EN2, EN1, EN0, OFF} = %b after the pins are known", name, {en2, en1, en0, off});
    end else if ({en2, en1, en0, off} !== expected) begin
      failures++;
      $display("FAIL %s: {EN2, EN1, EN0, OFF} = %b, expected %b", name, {en2, en1, en0, off}, expected);
    end
    #5;
  endtask

  initial begin
    // outputs from unknown pins
    power_up();
    $display("power-up with pins x: {EN2, EN1, EN0, OFF} = %b", {en2, en1, en0, off});

    // each code driven after power-up
    power_up();
    {drive1, drive0} = 2'b00;
    settle_and_check("driven 00", 4'b0001);
    power_up();
    {drive1, drive0} = 2'b01;
    settle_and_check("driven 01", 4'b0010);
    power_up();
    {drive1, drive0} = 2'b10;
    settle_and_check("driven 10", 4'b0110);
    power_up();
    {drive1, drive0} = 2'b11;
    settle_and_check("driven 11", 4'b1110);

    // one pin known before the other
    power_up();
    drive1 = 1'b0;
    #5;
    drive0 = 1'b1;
    settle_and_check("TRIM1 first, 01", 4'b0010);
    power_up();
    drive0 = 1'b1;
    #5;
    drive1 = 1'b1;
    settle_and_check("TRIM0 first, 11", 4'b1110);

    // pins left open after power-up
    power_up();
    {drive1, drive0} = 2'bzz;
    settle_and_check("open pins", 4'b0110);

    $display("RESULT trim_decoder_reset_tb checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
