// Offset calibration search
`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en_sw,
    input  logic       sign,
    output logic [5:0] trim,
    output logic       cal,
    output logic       az,
    output logic       boost,
    output logic       sw_en,
    output logic       done
);

    localparam int SETTLE = 2;
    localparam int BITS = 6;
    localparam int LAST = SETTLE + 4 * BITS;

    logic [4:0] step;
    logic [1:0] sign_sync;
    logic [1:0] enable_sync;
    logic [2:0] bit_index;
    logic [1:0] phase;

    assign bit_index = 3'(5 - (step - SETTLE) / 4);
    assign phase = 2'((step - SETTLE) % 4);

    // Synchronise the comparator sign
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sign_sync <= 2'b00;
        else sign_sync <= {sign_sync[0], sign};
    end

    // Synchronise en_sw
    // This pair has no reset: it samples en_sw during reset too, so the first
    // search already runs at the bias that tracking will use.
    always_ff @(posedge clk) begin
        enable_sync <= {enable_sync[0], en_sw};
    end

    // Step through settle, six bits and the final settle
    // The bias changes only at the start of a search or once a search is done,
    // and a rise of en_sw after done starts a new search at tracking bias.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= '0;
            trim <= 6'd32;
            cal <= 1'b0;
            az <= 1'b0;
            boost <= 1'b0;
            done <= 1'b0;
        end else if (!done) begin
            cal <= 1'b1;
            if (step == 5'd0) begin
                boost <= enable_sync[1];
            end
            if (step == 5'(SETTLE - 1)) begin
                trim <= 6'd32;
                az <= 1'b1;
            end else if (step >= 5'(SETTLE) && step < 5'(LAST)) begin
                case (phase)
                    2'd0: az <= 1'b0;
                    2'd3: begin
                        // Clear the trial bit when the output went high
                        if (sign_sync[1]) trim[bit_index] <= 1'b0;
                        if (bit_index != 3'd0) begin
                            trim[bit_index - 3'd1] <= 1'b1;
                            az <= 1'b1;
                        end
                    end
                    default: ;
                endcase
            end
            if (step == 5'(LAST)) begin
                done <= 1'b1;
                cal <= 1'b0;
            end
            step <= step + 5'd1;
        end else if (enable_sync[1] && !boost) begin
            // Search again, at tracking bias
            done <= 1'b0;
            step <= 5'd0;
        end else if (!enable_sync[1] && boost) begin
            boost <= 1'b0;
        end
    end

    assign sw_en = done & boost & en_sw;

endmodule
