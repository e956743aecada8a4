pub mod density;
pub mod design;
pub mod layout;
pub mod lef;
pub mod model;
pub mod netlist;
pub mod ngspice;
pub mod tables;
