// Tap count over clk windows

module tap_window #(
  parameter int WIDTH = 10
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] gray_sync,
  input  logic             restart,
  output logic             done,
  output logic [WIDTH-1:0] count,
  output logic [WIDTH-1:0] last_count
);

  logic [WIDTH-1:0] sample;
  logic [WIDTH-1:0] base;
  logic [7:0]       timer;

  // convert the synchronised Gray sample to binary
  for (genvar i = 0; i < WIDTH; i++) begin : g_binary
    assign sample[i] = ^gray_sync[WIDTH-1:i];
  end

  // The count is the difference of two samples taken exactly 256 edges apart.
  assign done  = (timer == 8'd255);
  assign count = sample - base;

  // run windows back to back from the last restart
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      base       <= '0;
      timer      <= '0;
      last_count <= '0;
    end else if (restart) begin
      base  <= sample;
      timer <= '0;
    end else begin
      timer <= timer + 1'b1;
      if (done) begin
        base       <= sample;
        last_count <= count;
      end
    end
  end

endmodule
