//! fermata-check: cell characterisation through libngspice sessions

pub mod bench;
pub mod cells;
pub mod char;
pub mod charfile;
pub mod corners;
pub mod csm;
pub mod deck;
pub mod driver;
pub mod gate;
pub mod kit;
pub mod latch;
pub mod lef;
pub mod liberty;
pub mod measure;
pub mod model_latch;
pub mod ngspice;
pub mod nldm;
pub mod paths;
pub mod pending;
pub mod playback;
pub mod points;
pub mod pulse_load;
pub mod steps;
pub mod table;
pub mod tree;
