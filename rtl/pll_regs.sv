// Control and status registers

module pll_regs (
  input  logic        clk,
  input  logic        rst_n,

  input  logic [1:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we_sync,
  output logic [15:0] rdata,

  input  logic [3:0]  band,
  input  logic        lock,
  input  logic        cal_fail,
  input  logic        lol_event,
  input  logic [3:0]  state,
  input  logic [9:0]  last_count,

  output logic        standby_bit,
  output logic        restart,
  output logic        override_en,
  output logic [3:0]  override_band,
  output logic        lol
);

  localparam logic [1:0] A_CONTROL = 2'd0;
  localparam logic [1:0] A_BAND    = 2'd1;
  localparam logic [1:0] A_STATUS  = 2'd2;
  localparam logic [1:0] A_COUNT   = 2'd3;

  logic       we_seen, strobe;
  logic [1:0] write_addr;
  logic [7:0] write_data;
  logic       write_control, write_status;

  // The host writes from its own clock. Track addr and wdata while the synchronised we
  // is low, so that they are frozen at the clk edge where it rises, at least a cycle
  // before the host may change them, and act on the frozen copy one cycle later.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      we_seen    <= 1'b0;
      write_addr <= '0;
      write_data <= '0;
    end else begin
      we_seen <= we_sync;
      if (!we_sync) begin
        write_addr <= addr;
        write_data <= wdata[7:0];
      end
    end
  end

  // take one write per rising edge of we
  assign strobe        = we_sync && !we_seen;
  assign write_control = strobe && write_addr == A_CONTROL;
  assign write_status  = strobe && write_addr == A_STATUS;

  // hold the control fields
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      standby_bit   <= 1'b0;
      override_en   <= 1'b0;
      override_band <= '0;
    end else if (write_control) begin
      standby_bit   <= write_data[0];
      override_en   <= write_data[2];
      override_band <= write_data[7:4];
    end
  end

  // Restart is a one-cycle strobe a cycle after the write, so that an override written
  // together with it is already in place, and it reads back as 0.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      restart <= 1'b0;
    else
      restart <= write_control && write_data[1];
  end

  // keep lol until a 1 is written to it, letting a new loss in that cycle win
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      lol <= 1'b0;
    else if (lol_event)
      lol <= 1'b1;
    else if (write_status && write_data[1])
      lol <= 1'b0;
  end

  // select the read data
  always_comb begin
    case (addr)
      A_CONTROL: rdata = {8'd0, override_band, 1'b0, override_en, 1'b0, standby_bit};
      A_BAND:    rdata = {12'd0, band};
      A_STATUS:  rdata = {8'd0, state, 1'b0, cal_fail, lol, lock};
      default:   rdata = {6'd0, last_count};
    endcase
  end

endmodule
