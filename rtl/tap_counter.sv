// Gray counter on the tap

module tap_counter #(
  parameter int WIDTH = 10
) (
  input  logic             tap,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;

  assign count_next = count + 1'b1;

  // The reset is released while div_rstb still holds the tap divider low, so the
  // release never meets a tap edge. The Gray code is registered so that exactly one
  // bit moves per tap edge, which is what the clk-domain synchroniser relies on.
  always_ff @(posedge tap or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end
  end

endmodule
