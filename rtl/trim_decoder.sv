// Thermometer decode of the 2-bit compensation trim. Each enable switches one
// unit leg into the tail mirror of the compensation cells, and OFF clamps the
// tail gate so that code 00 is the plain amplifier.
module trim_decoder (
    input  logic TRIM0,
    input  logic TRIM1,
    output logic EN0,
    output logic EN1,
    output logic EN2,
    output logic OFF
);

  assign EN0 = TRIM1 | TRIM0;
  assign EN1 = TRIM1;
  assign EN2 = TRIM1 & TRIM0;
  assign OFF = ~(TRIM1 | TRIM0);

endmodule
