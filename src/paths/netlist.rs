//! Structural Verilog as the path set writes it: one module of named-port cell instances, with
//! 1'b0 and 1'b1 for tied side inputs. Anything else in the file is an error.

use std::collections::{BTreeMap, BTreeSet};

#[derive(Debug, Clone, PartialEq)]
pub enum Conn {
    Net(String),
    Tie(bool),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub pins: Vec<(String, Conn)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Netlist {
    pub top: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub wires: Vec<String>,
    pub instances: Vec<Instance>,
}

/// Every net's driver (instance, output pin) and its sinks
pub type Nets = BTreeMap<String, (Option<(String, String)>, Vec<Sink>)>;
/// A cell's output pins
pub type Outputs<'a> = &'a dyn Fn(&str) -> Result<Vec<String>, String>;
/// An instance output's level from its inputs' levels: (instance, output pin, levels)
pub type Eval<'a> = &'a dyn Fn(&Instance, &str, &BTreeMap<String, bool>) -> Result<bool, String>;

/// Where a net ends: a cell's input pin or an output port
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub enum Sink {
    Pin { instance: String, pin: String },
    Port(String),
}

fn strip_comments(text: &str) -> Result<String, String> {
    let mut out = String::new();
    let mut rest = text;
    while !rest.is_empty() {
        if let Some(r) = rest.strip_prefix("//") {
            rest = r.find('\n').map_or("", |k| &r[k..]);
        } else if let Some(r) = rest.strip_prefix("/*") {
            let k = r.find("*/").ok_or("a /* comment has no end")?;
            rest = &r[k + 2..];
            out.push(' ');
        } else {
            let c = rest.chars().next().unwrap();
            out.push(c);
            rest = &rest[c.len_utf8()..];
        }
    }
    Ok(out)
}

fn identifier(s: &str) -> Result<String, String> {
    let ok = !s.is_empty() && s.chars().next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_') && s.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    if ok {
        Ok(s.to_string())
    } else {
        Err(format!("'{s}' is not a plain identifier"))
    }
}

fn names(list: &str) -> Result<Vec<String>, String> {
    list.split(',').map(|s| identifier(s.trim())).collect()
}

fn instance(statement: &str) -> Result<Instance, String> {
    let open = statement.find('(').ok_or_else(|| format!("'{statement}' is not an instance"))?;
    let head: Vec<&str> = statement[..open].split_whitespace().collect();
    let [cell, name] = head.as_slice() else {
        return Err(format!("'{statement}' is not CELL NAME ( .PIN(NET), ... )"));
    };
    let body = statement[open + 1..].trim_end().strip_suffix(')').ok_or_else(|| format!("instance {name}: no closing parenthesis"))?;
    let mut pins = vec![];
    for part in body.split(',').map(str::trim) {
        let p = part.strip_prefix('.').ok_or_else(|| format!("instance {name}: '{part}' is not a named connection"))?;
        let k = p.find('(').ok_or_else(|| format!("instance {name}: '{part}' has no net"))?;
        let pin = identifier(p[..k].trim())?;
        let net = p[k + 1..].trim().strip_suffix(')').ok_or_else(|| format!("instance {name}: '{part}' has no closing parenthesis"))?.trim();
        let conn = match net {
            "1'b0" => Conn::Tie(false),
            "1'b1" => Conn::Tie(true),
            n => Conn::Net(identifier(n).map_err(|e| format!("instance {name}, pin {pin}: {e}"))?),
        };
        if pins.iter().any(|(q, _)| *q == pin) {
            return Err(format!("instance {name}: pin {pin} is connected twice"));
        }
        pins.push((pin, conn));
    }
    Ok(Instance { name: identifier(name)?, cell: identifier(cell)?, pins })
}

impl Netlist {
    pub fn parse(text: &str) -> Result<Netlist, String> {
        let text = strip_comments(text)?;
        let statements: Vec<&str> = text.split(';').map(str::trim).collect();
        let first = statements.first().copied().unwrap_or("");
        let header = first.strip_prefix("module").ok_or("the file does not start with a module")?.trim();
        let open = header.find('(').ok_or("the module has no port list")?;
        let top = identifier(header[..open].trim())?;
        let ports = names(header[open + 1..].trim().strip_suffix(')').ok_or("the port list has no closing parenthesis")?)?;
        let mut n = Netlist { top, inputs: vec![], outputs: vec![], wires: vec![], instances: vec![] };
        let mut ended = false;
        for s in &statements[1..] {
            if ended {
                if !s.is_empty() {
                    return Err(format!("text after endmodule: '{s}'"));
                }
                continue;
            }
            let s = match s.strip_prefix("endmodule") {
                Some(rest) => {
                    ended = true;
                    rest.trim()
                }
                None => s,
            };
            if s.is_empty() {
                continue;
            }
            let word = s.split_whitespace().next().unwrap_or("");
            match word {
                "input" => n.inputs.extend(names(&s[5..])?),
                "output" => n.outputs.extend(names(&s[6..])?),
                "wire" => n.wires.extend(names(&s[4..])?),
                _ => n.instances.push(instance(s)?),
            }
        }
        if !ended {
            return Err("the module has no endmodule".into());
        }
        let declared: BTreeSet<&String> = n.inputs.iter().chain(&n.outputs).collect();
        let listed: BTreeSet<&String> = ports.iter().collect();
        if declared != listed || declared.len() != n.inputs.len() + n.outputs.len() {
            return Err("the port list and the input and output declarations differ".into());
        }
        let mut seen = BTreeSet::new();
        for i in &n.instances {
            if !seen.insert(&i.name) {
                return Err(format!("instance {} stands twice", i.name));
            }
        }
        let nets: BTreeSet<&String> = n.inputs.iter().chain(&n.outputs).chain(&n.wires).collect();
        for i in &n.instances {
            for (pin, c) in &i.pins {
                if let Conn::Net(x) = c {
                    if !nets.contains(x) {
                        return Err(format!("instance {}, pin {pin}: net {x} is not declared", i.name));
                    }
                }
            }
        }
        Ok(n)
    }

    pub fn instance(&self, name: &str) -> Result<&Instance, String> {
        self.instances.iter().find(|i| i.name == name).ok_or_else(|| format!("{}: no instance {name}", self.top))
    }

    /// The driver (instance, output pin) and the sinks of every net, with each cell's outputs
    /// taken from `outputs`. A net with two drivers fails.
    pub fn connectivity(&self, outputs: Outputs) -> Result<Nets, String> {
        let mut nets: Nets = BTreeMap::new();
        for p in self.inputs.iter().chain(&self.outputs).chain(&self.wires) {
            nets.insert(p.clone(), (None, vec![]));
        }
        for o in &self.outputs {
            nets.get_mut(o).unwrap().1.push(Sink::Port(o.clone()));
        }
        for i in &self.instances {
            let outs = outputs(&i.cell)?;
            for (pin, c) in &i.pins {
                let Conn::Net(net) = c else {
                    if outs.contains(pin) {
                        return Err(format!("instance {}: output {pin} is tied", i.name));
                    }
                    continue;
                };
                let entry = nets.get_mut(net).unwrap();
                if outs.contains(pin) {
                    if let Some((d, p)) = &entry.0 {
                        return Err(format!("net {net} has two drivers, {d}/{p} and {}/{pin}", i.name));
                    }
                    entry.0 = Some((i.name.clone(), pin.clone()));
                } else {
                    entry.1.push(Sink::Pin { instance: i.name.clone(), pin: pin.clone() });
                }
            }
        }
        for (net, (driver, _)) in &nets {
            if driver.is_none() && !self.inputs.contains(net) {
                return Err(format!("net {net} has no driver"));
            }
        }
        Ok(nets)
    }

    /// The logic level of every net with `input` at `level` and every tie at its own, from each
    /// instance's outputs as `eval` gives them. A loop or an unknown pin fails.
    pub fn levels(&self, input: &str, level: bool, eval: Eval, outputs: Outputs) -> Result<BTreeMap<String, bool>, String> {
        let mut known: BTreeMap<String, bool> = BTreeMap::new();
        if !self.inputs.iter().any(|i| i == input) {
            return Err(format!("{}: {input} is not an input port", self.top));
        }
        for i in &self.inputs {
            if i != input {
                return Err(format!("{}: input {i} has no level; tie side inputs in the netlist", self.top));
            }
        }
        known.insert(input.to_string(), level);
        let mut left: Vec<&Instance> = self.instances.iter().collect();
        while !left.is_empty() {
            let before = left.len();
            let mut next = vec![];
            for inst in left {
                let outs = outputs(&inst.cell)?;
                let mut env = BTreeMap::new();
                let mut ready = true;
                for (pin, c) in inst.pins.iter().filter(|(p, _)| !outs.contains(p)) {
                    match c {
                        Conn::Tie(x) => {
                            env.insert(pin.clone(), *x);
                        }
                        Conn::Net(n) => match known.get(n) {
                            Some(x) => {
                                env.insert(pin.clone(), *x);
                            }
                            None => ready = false,
                        },
                    }
                }
                if !ready {
                    next.push(inst);
                    continue;
                }
                for (pin, c) in inst.pins.iter().filter(|(p, _)| outs.contains(p)) {
                    if let Conn::Net(n) = c {
                        known.insert(n.clone(), eval(inst, pin, &env).map_err(|e| format!("instance {}: {e}", inst.name))?);
                    }
                }
            }
            if next.len() == before {
                let stuck: Vec<&str> = next.iter().map(|i| i.name.as_str()).collect();
                return Err(format!("{}: no level reaches {} (a loop or an undriven net)", self.top, stuck.join(", ")));
            }
            left = next;
        }
        Ok(known)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const CHAIN: &str = "// a chain\nmodule c (in, out);\n  input in;\n  output out;\n  wire n1;\n  /* two stages */\n  inv U1 (.A(in), .Y(n1));\n  nor U2 (.A(n1), .B(1'b0), .Y(out));\nendmodule\n";

    fn outputs(_: &str) -> Result<Vec<String>, String> {
        Ok(vec!["Y".into()])
    }

    fn eval(i: &Instance, _: &str, env: &BTreeMap<String, bool>) -> Result<bool, String> {
        match i.cell.as_str() {
            "inv" => Ok(!env["A"]),
            "nor" => Ok(!(env["A"] | env["B"])),
            cell => Err(format!("no cell {cell}")),
        }
    }

    #[test]
    fn reads_a_chain_with_a_tie() {
        let n = Netlist::parse(CHAIN).unwrap();
        assert_eq!((n.top.as_str(), n.inputs.len(), n.outputs.len(), n.wires.len()), ("c", 1, 1, 1));
        assert_eq!(n.instances[1].pins[1], ("B".to_string(), Conn::Tie(false)));
        let c = n.connectivity(&outputs).unwrap();
        assert_eq!(c["n1"].0, Some(("U1".into(), "Y".into())));
        assert_eq!(c["n1"].1, vec![Sink::Pin { instance: "U2".into(), pin: "A".into() }]);
        assert_eq!(c["out"].1, vec![Sink::Port("out".into())]);
        // in rises: n1 falls, out rises
        let low = n.levels("in", false, &eval, &outputs).unwrap();
        let high = n.levels("in", true, &eval, &outputs).unwrap();
        assert_eq!((low["n1"], low["out"]), (true, false));
        assert_eq!((high["n1"], high["out"]), (false, true));
    }

    #[test]
    fn garbled_netlists_fail() {
        for (bad, says) in [
            (CHAIN.replace("endmodule", ""), "endmodule"),
            (CHAIN.replace(".B(1'b0)", ".B(n9)"), "not declared"),
            (CHAIN.replace(".B(1'b0)", ".B(1'b0), .B(n1)"), "twice"),
            (CHAIN.replace("module c (in, out)", "module c (in)"), "differ"),
            (CHAIN.replace("(.A(in)", "(A(in)"), "named connection"),
            (CHAIN.replace("/* two", "/* two */ */ stages"), "CELL NAME"),
            (CHAIN.replace("module", "mod"), "start with a module"),
            (CHAIN.replace("nor U2", "nor U1"), "twice"),
        ] {
            let e = Netlist::parse(&bad).unwrap_err();
            assert!(e.contains(says), "{says}: {e}");
        }
    }

    #[test]
    fn two_drivers_a_loop_and_a_free_input_fail() {
        let two = CHAIN.replace(".Y(out)", ".Y(n1)");
        let n = Netlist::parse(&two).unwrap();
        assert!(n.connectivity(&outputs).unwrap_err().contains("two drivers"));
        let looped = CHAIN.replace(".A(n1), .B(1'b0)", ".A(out), .B(1'b0)");
        let n = Netlist::parse(&looped).unwrap();
        assert!(n.levels("in", true, &eval, &outputs).unwrap_err().contains("no level"));
        let free = CHAIN.replace("input in;", "input in, side;").replace("(in, out)", "(in, side, out)");
        let n = Netlist::parse(&free).unwrap();
        assert!(n.levels("in", true, &eval, &outputs).unwrap_err().contains("side"));
        assert!(Netlist::parse(CHAIN).unwrap().levels("n1", true, &eval, &outputs).is_err());
    }
}
