// Thermometer-to-binary encoder with majority bubble correction and a registered ones count.
module lofaz_encoder (
  input  logic        eclk,
  input  logic        rst_n,
  input  logic [15:1] t,
  output logic [3:0]  code
);

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge eclk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // CAPTURE
  logic [15:1] captured;

  always_ff @(posedge eclk or negedge reset_n)
    if (!reset_n) captured <= '0;
    else          captured <= t;

  // BUBBLE CORRECTION
  logic [16:0] padded;
  logic [15:1] corrected;

  assign padded = {1'b0, captured, 1'b1};

  always_comb
    for (int k = 1; k <= 15; k++)
      corrected[k] = (padded[k-1] & padded[k]) | (padded[k] & padded[k+1])
                   | (padded[k-1] & padded[k+1]);

  // ONES COUNT
  logic [3:0] ones;

  always_comb begin
    ones = 4'd0;
    for (int k = 1; k <= 15; k++)
      ones = ones + {3'd0, corrected[k]};
  end

  // OUTPUT REGISTER
  always_ff @(posedge eclk or negedge reset_n)
    if (!reset_n) code <= 4'd0;
    else          code <= ones;

endmodule
