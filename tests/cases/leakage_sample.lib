/* -------------------------------------------------------------------------- */
/* leakage_sample.lib    Short Liberty text for the leakage reader tests      */
/* -------------------------------------------------------------------------- */
/* The cell-level figure differs from every state's figure, so a reader that  */
/* takes a state's value instead fails the known answer.                      */

library ("sample_025C_1v80") {
    leakage_power_unit : "1nW";
    voltage_unit : "1V";
    nom_temperature : 25.0;
    nom_voltage : 1.80;
    cell ("sample__mux4_10") {
        cell_leakage_power : 9.0000;
        area : 30.0;
    }
    cell ("sample__dfxtp_1") {
        leakage_power () {
            value : 0.0200;
            when : "CLK&D";
        }
        leakage_power () {
            value : 0.0040;
            when : "!CLK&!D";
        }
        area : 20.0;
        cell_leakage_power : 0.0100;
        pin ("Q") {
            direction : "output";
        }
    }
    cell ("sample__mux4_1") {
        pin ("X") {
            leakage_power () {
                value : 1.0;
            }
        }
        cell_leakage_power : 0.0300;
    }
}
