// Reset synchroniser and shift register

module reset_tree (
    input  wire clk,
    input  wire rst_n,
    input  wire serial_in,
    output wire serial_out
);

    // Assert at once, release on the second clock edge
    reg sync_first;
    reg sync_second;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            sync_second <= sync_first;
        end
    end

    // Shift the serial input through eight stages, all held in reset by the synchroniser
    reg stage_1, stage_2, stage_3, stage_4, stage_5, stage_6, stage_7, stage_8;
    always @(posedge clk or negedge sync_second) begin
        if (!sync_second)
            {stage_8, stage_7, stage_6, stage_5, stage_4, stage_3, stage_2, stage_1} <= 8'b0;
        else
            {stage_8, stage_7, stage_6, stage_5, stage_4, stage_3, stage_2, stage_1}
                <= {stage_7, stage_6, stage_5, stage_4, stage_3, stage_2, stage_1, serial_in};
    end

    assign serial_out = stage_8;

endmodule
