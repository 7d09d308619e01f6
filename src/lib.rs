//! fermata-check: characterises the project's sync and arbiter cells with libngspice sessions,
//! writes NLDM Liberty, and (later) current-source models and the metastability study.

pub mod cells;
pub mod char;
pub mod charfile;
pub mod corners;
pub mod deck;
pub mod kit;
pub mod lef;
pub mod liberty;
pub mod measure;
pub mod ngspice;
pub mod nldm;
pub mod pending;
pub mod points;
pub mod table;
