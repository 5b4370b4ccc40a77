/* A three-site inverter for the views rule: ports and area only. */
library (views_cases) {
    cell (views__inv) {
        area : 4.7952;
        pg_pin (VGND) {
            pg_type : primary_ground;
        }
        pg_pin (VNB) {
            pg_type : pwell;
        }
        pg_pin (VPB) {
            pg_type : nwell;
        }
        pg_pin (VPWR) {
            pg_type : primary_power;
        }
        pin (A) {
            direction : input;
        }
        pin (Y) {
            direction : output;
            function : "!A";
        }
    }
}
