// Register block on the synchronous host bus, with registered read data

module regs #(
    parameter int WAKE_LOCK_COUNT = 130
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sel,
    input  logic        we,
    input  logic [2:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,
    input  logic [14:0] status,
    output logic [4:0]  n_int,
    output logic [15:0] frac,
    output logic        start,
    output logic        band_ovr_en,
    output logic        icp_ovr_en,
    output logic [3:0]  band_ovr,
    output logic [2:0]  icp_ovr,
    output logic [9:0]  lock_count,
    output logic [9:0]  wake_count
);

    localparam logic [2:0] N_INT_ADDR      = 3'd0;
    localparam logic [2:0] FRAC_ADDR       = 3'd1;
    localparam logic [2:0] CTRL_ADDR       = 3'd2;
    localparam logic [2:0] BAND_OVR_ADDR   = 3'd3;
    localparam logic [2:0] ICP_OVR_ADDR    = 3'd4;
    localparam logic [2:0] LOCK_COUNT_ADDR = 3'd5;
    localparam logic [2:0] WAKE_COUNT_ADDR = 3'd6;
    localparam logic [2:0] STATUS_ADDR     = 3'd7;

    logic write;
    logic read;
    logic err;
    logic n_int_valid;

    assign write       = sel && we;
    assign read        = sel && !we;
    assign n_int_valid = wdata >= 16'd20 && wdata <= 16'd24;

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n_int       <= 5'd22;
            frac        <= '0;
            start       <= 1'b0;
            band_ovr_en <= 1'b0;
            icp_ovr_en  <= 1'b0;
            band_ovr    <= 4'd8;
            icp_ovr     <= 3'd2;
            lock_count  <= 10'd256;
            wake_count  <= 10'(WAKE_LOCK_COUNT);
            err         <= 1'b0;
        end else begin
            start <= 1'b0;

            if (write) begin
                case (addr)
                    N_INT_ADDR:
                        if (n_int_valid)
                            n_int <= wdata[4:0];
                        else
                            err <= 1'b1;

                    FRAC_ADDR:
                        frac <= wdata;

                    CTRL_ADDR: begin
                        start       <= wdata[0];
                        band_ovr_en <= wdata[1];
                        icp_ovr_en  <= wdata[2];
                    end

                    BAND_OVR_ADDR:   band_ovr   <= wdata[3:0];
                    ICP_OVR_ADDR:    icp_ovr    <= wdata[2:0];
                    LOCK_COUNT_ADDR: lock_count <= wdata[9:0];
                    WAKE_COUNT_ADDR: wake_count <= wdata[9:0];
                    STATUS_ADDR:     err        <= 1'b0;

                    default: ;
                endcase
            end
        end
    end

    // reads
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rdata <= '0;
        else if (read) begin
            case (addr)
                N_INT_ADDR:      rdata <= {11'd0, n_int};
                FRAC_ADDR:       rdata <= frac;
                CTRL_ADDR:       rdata <= {13'd0, icp_ovr_en, band_ovr_en, 1'b0};
                BAND_OVR_ADDR:   rdata <= {12'd0, band_ovr};
                ICP_OVR_ADDR:    rdata <= {13'd0, icp_ovr};
                LOCK_COUNT_ADDR: rdata <= {6'd0, lock_count};
                WAKE_COUNT_ADDR: rdata <= {6'd0, wake_count};
                default:         rdata <= {err, status};
            endcase
        end
    end

endmodule
