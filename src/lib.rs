pub mod check;
pub mod error;
pub mod files;
pub mod layout;
pub mod netlist;
pub mod npn;
pub mod place;
