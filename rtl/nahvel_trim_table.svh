// Placeholder table (every entry 3) until the model's generator writes this file.
localparam logic [63:0] TRIM_RESET = 64'h3333333333333333;
