// Placeholder table: every band at trim 3 until the model derives the entries.
localparam logic [63:0] TRIM_RESET = 64'h3333_3333_3333_3333;
