// Six-point table on evenly spaced abscissae, read with a Catmull-Rom cubic,
// so that the slope is continuous at the points and the tuning gain has no
// steps there. Beyond the end points the table continues as a straight line.

analog function real table6;
    input position, y1, y2, y3, y4, y5, y6;
    real position, y1, y2, y3, y4, y5, y6;
    real y0, y7, left, p0, p1, p2, p3, t;
    begin
        y0 = 2 * y1 - y2;
        y7 = 2 * y6 - y5;
        if (position < 0) begin
            table6 = y1 + (y2 - y1) * position;
        end else if (position > 5) begin
            table6 = y6 + (y6 - y5) * (position - 5);
        end else begin
            left = floor(position);
            if (left > 4)
                left = 4;
            t = position - left;
            if (left < 1) begin
                p0 = y0; p1 = y1; p2 = y2; p3 = y3;
            end else if (left < 2) begin
                p0 = y1; p1 = y2; p2 = y3; p3 = y4;
            end else if (left < 3) begin
                p0 = y2; p1 = y3; p2 = y4; p3 = y5;
            end else if (left < 4) begin
                p0 = y3; p1 = y4; p2 = y5; p3 = y6;
            end else begin
                p0 = y4; p1 = y5; p2 = y6; p3 = y7;
            end
            table6 = 0.5 * (2 * p1 + (p2 - p0) * t + (2 * p0 - 5 * p1 + 4 * p2 - p3) * t * t
                            + (3 * p1 - p0 - 3 * p2 + p3) * t * t * t);
        end
    end
endfunction
