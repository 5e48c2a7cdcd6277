module beiquad_reg_port (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       reg_req,
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic [7:0] read_value,
  output logic       write,
  output logic [3:0] addr,
  output logic [7:0] wdata,
  output logic       reg_ack,
  output logic [7:0] reg_rdata
);

  logic req_sync;
  logic access;

  beiquad_sync request_synchroniser (
    .clk  (clk),
    .rst_n(rst_n),
    .d    (reg_req),
    .q    (req_sync)
  );

  // we, addr and wdata cross without synchronisers because the host holds them
  // stable from before req until ack is seen, so they are false paths
  assign access = req_sync && !reg_ack;
  assign write  = access && reg_we;
  assign addr   = reg_addr;
  assign wdata  = reg_wdata;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reg_ack   <= 1'b0;
      reg_rdata <= '0;
    end else if (access) begin
      reg_ack   <= 1'b1;
      reg_rdata <= read_value;
    end else if (!req_sync) begin
      reg_ack   <= 1'b0;
    end

endmodule
