//! Current-source models. A cell's model is a chain of stage models, one a channel-connected stage.
//! A stage model holds, for each input with the other inputs idle, the static currents into its
//! output and stack node over the node voltages, and the small-signal capacitance matrix over the
//! same nodes; with several inputs the currents are summed over the inputs less the idle tables,
//! which is exact where each device's gate is one input. A stage with a stack node holds its
//! capacitance a group of devices at a time, each over the group's own terminals.

pub mod capcheck;
pub mod devices;
pub mod grid;
pub mod latch_model;
pub mod stages;
pub mod writer;
pub mod xspice;

use grid::Grid;
use serde::{Deserialize, Serialize};

/// The tables of one input with the other inputs idle, or of the idle stage (`input` None).
/// `nodes` are the state nodes the tables run over, in axis order: the input first where there is
/// one, then the stack node where there is one, then the output. Every grid runs over these nodes.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct InputTables {
    pub input: Option<String>,
    pub nodes: Vec<String>,
    /// Static current into each non-input node from the stage (A), as (node, grid)
    pub currents: Vec<(String, Grid)>,
    /// C[i][j] = dQ_i/dV_j (F): the charge into the stage at nodes[i] against nodes[j]. Off the
    /// diagonal it is negative for a plain coupling capacitor. Empty where the stage holds its
    /// capacitance by device groups.
    pub caps: Vec<Vec<Grid>>,
}

/// What an axis of a device group's tables reads
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub enum Coordinate {
    Node(String),
    /// V(first) - V(second)
    Difference(String, String),
}

/// The capacitance of the devices of a stage that share a gate and channel nodes. `nodes` are the
/// group's terminals other than the rails (its gate, then the stack node and the output where it
/// touches them), `coordinates` what each axis of `caps` reads, and `caps[i][j]` dQ_i/dV_j (F).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct DeviceTables {
    pub label: String,
    pub nodes: Vec<String>,
    pub coordinates: Vec<Coordinate>,
    pub caps: Vec<Vec<Grid>>,
}

/// One channel-connected stage: its node names are those of the cell netlist (A, B, Y, n1) and,
/// for the stack node, a name of the model's own.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StageModel {
    /// "inv", "nor2" or "nand2"
    pub kind: String,
    pub inputs: Vec<String>,
    pub output: String,
    pub stack: Option<String>,
    /// Level of each input that lets the others control the output (0 V for NOR, VDD for NAND)
    pub idle: Vec<(String, f64)>,
    pub per_input: Vec<InputTables>,
    /// All inputs idle; present with two inputs or more
    pub idle_tables: Option<InputTables>,
    /// The capacitance by device groups, in place of the input tables' matrices
    #[serde(default)]
    pub devices: Vec<DeviceTables>,
}

/// The model of one cell at one corner
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct CellModel {
    pub cell: String,
    pub corner: String,
    pub vdd: f64,
    /// Ports in the netlist's order
    pub ports: Vec<String>,
    pub stages: Vec<StageModel>,
}

/// Input capacitance, Miller capacitance seen from each side and output capacitance of a two-node
/// matrix (F). For a network of C_g from input to ground, C_m from input to output and C_o from
/// output to ground the matrix is [[C_g + C_m, -C_m], [-C_m, C_o + C_m]], so every entry comes back.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Derived {
    pub c_in: f64,
    /// -C[in][out]: the charge into the input per volt on the output
    pub c_m_input_side: f64,
    /// -C[out][in]: the charge into the output per volt on the input
    pub c_m_output_side: f64,
    pub c_out: f64,
}

/// C_in, C_m and C_out of the reports, from either matrix: `c[i][j]` over (input, output).
pub fn derive(c: [[f64; 2]; 2]) -> Derived {
    Derived {
        c_in: c[0][0] + c[0][1],
        c_m_input_side: -c[0][1],
        c_m_output_side: -c[1][0],
        c_out: c[1][1] + c[1][0],
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // A linear network of C_g 1 fF, C_m 0.5 fF, C_o 2 fF, with unequal sides to catch a swap
    #[test]
    fn derive_recovers_a_linear_network() {
        let d = derive([[1.5e-15, -0.5e-15], [-0.7e-15, 2.7e-15]]);
        assert!((d.c_in - 1.0e-15).abs() < 1e-21);
        assert!((d.c_m_input_side - 0.5e-15).abs() < 1e-21);
        assert!((d.c_m_output_side - 0.7e-15).abs() < 1e-21);
        assert!((d.c_out - 2.0e-15).abs() < 1e-21);
        let swapped = derive([[2.7e-15, -0.7e-15], [-0.5e-15, 1.5e-15]]);
        assert!((swapped.c_in - 2.0e-15).abs() < 1e-21);
        assert!((swapped.c_m_input_side - 0.7e-15).abs() < 1e-21);
    }
}
