pub mod density;
pub mod design;
pub mod layout;
pub mod lef;
pub mod netlist;
pub mod ngspice;
pub mod tables;
