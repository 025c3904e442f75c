/* Test fixture written for skleakmap's tests, not a kit file.
   A macro cell cut down from the layout of the kit's 1 kbyte SRAM
   Liberty: its primary power pg_pin is vccd1 and is listed after the
   ground pg_pin, and its one leakage_power group has no when. */
library (macro_vccd1_TT_1p8V_25C_lib){
    delay_model : "table_lookup";
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    resistance_unit : "1kohm" ;
    capacitive_load_unit(1, pF) ;
    leakage_power_unit : "1uW" ;
    pulling_resistance_unit :"1kohm" ;
    operating_conditions(OC){
    process : 1.0 ;
    voltage : 1.8 ;
    temperature : 25;
    }
    nom_voltage : 1.8;
    nom_temperature : 25;
    nom_process : 1.0;
    voltage_map ( VSSD1, 0 );
    voltage_map ( VCCD1, 1.8 );
    default_operating_conditions : OC;

    type (data){
    base_type : array;
    data_type : bit;
    bit_width : 8;
    bit_from : 0;
    bit_to : 7;
    }

    type (unused){
    base_type : array;
    data_type : bit;
    bit_width : 2;
    bit_from : 0;
    bit_to : 1;
    }

cell (macro_vccd1){
    memory(){
    type : ram;
    address_width : 4;
    word_width : 8;
    }
    area : 1000.0;

    pg_pin(vssd1) {
         voltage_name : VSSD1;
         pg_type : primary_ground;
    }

    pg_pin(vccd1) {
         voltage_name : VCCD1;
         pg_type : primary_power;
    }

    leakage_power () {
      value : 5.0;
    }
    cell_leakage_power : 5.0;
    bus(din0){
        bus_type  : data;
        direction  : input;
        capacitance : 0.00689;
    }
    pin(csb0){
        direction  : input;
        capacitance : 0.00689;
    }
    pin(web0){
        direction  : input;
    }
    pin(clk0){
        clock             : true;
        direction  : input;
        internal_power(){
            when : "!csb0 & !web0";
            rise_power(scalar){
                values("1.9e+01");
            }
        }
        internal_power(){
            when : "csb0 & web0";
            rise_power(scalar){
                values("1.9e+01");
            }
        }
    }
    pin(csb1){
        direction  : input;
    }
    pin(clk1){
        clock             : true;
        direction  : input;
        internal_power(){
            when : "!csb1";
            rise_power(scalar){
                values("1.9e+01");
            }
        }
    }
}
}
