//! Holds a bench's figures to the locked limits and to the project's own expectations.

use std::fmt;

#[derive(Debug, Clone, PartialEq)]
pub struct Limit {
    pub name: String,
    pub figure: String, // BENCH.NAME
    pub min: Option<f64>,
    pub max: Option<f64>,
    pub stretch: bool,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Verdict {
    pub name: String,
    pub passed: bool,
    pub gates: bool,
    pub detail: String,
}

impl fmt::Display for Verdict {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        let word = match (self.passed, self.gates) {
            (true, _) => "PASS ",
            (false, true) => "FAIL ",
            (false, false) => "MISS ",
        };
        write!(formatter, "{word} {}  {}", self.name, self.detail)
    }
}

fn number(value: &toml::Value) -> Option<f64> {
    value.as_float().or_else(|| value.as_integer().map(|whole| whole as f64))
}

/// The [[spec]] rows of a limits file.
pub fn limits(text: &str, origin: &str) -> Result<Vec<Limit>, String> {
    let table: toml::Table = toml::from_str(text).map_err(|error| format!("{origin}: {error}"))?;
    let rows = table.get("spec").and_then(toml::Value::as_array).ok_or_else(|| format!("{origin}: no [[spec]] row"))?;
    rows.iter()
        .map(|row| {
            let field = |key: &str| row.get(key);
            let name = field("name").and_then(toml::Value::as_str).ok_or_else(|| format!("{origin}: a [[spec]] row has no name"))?;
            let figure = field("figure").and_then(toml::Value::as_str).ok_or_else(|| format!("{origin}: {name} has no figure"))?;
            let bound = |key: &str| match field(key) {
                None => Ok(None),
                Some(value) => number(value).map(Some).ok_or_else(|| format!("{origin}: {name}: {key} is not a number")),
            };
            let (min, max) = (bound("min")?, bound("max")?);
            if min.is_none() && max.is_none() {
                return Err(format!("{origin}: {name} has neither min nor max"));
            }
            Ok(Limit { name: name.to_string(), figure: figure.to_string(), min, max, stretch: field("stretch").and_then(toml::Value::as_bool).unwrap_or(false) })
        })
        .collect()
}

/// Every value printed under a name is judged, as signoff does.
fn values(figures: &[(String, f64)], name: &str) -> Vec<f64> {
    figures.iter().filter(|(have, _)| have == name).map(|(_, value)| *value).collect()
}

fn shown(found: &[f64]) -> String {
    found.iter().map(|value| value.to_string()).collect::<Vec<_>>().join(", ")
}

/// Every row of the bench, judged on its figure; a row with no figure fails.
pub fn judge(limits: &[Limit], bench: &str, figures: &[(String, f64)]) -> Result<Vec<Verdict>, String> {
    let prefix = format!("{bench}.");
    let rows: Vec<&Limit> = limits.iter().filter(|limit| limit.figure.starts_with(&prefix)).collect();
    if rows.is_empty() {
        return Err(format!("no row of the limits names a figure of bench {bench}"));
    }
    Ok(rows
        .into_iter()
        .map(|limit| {
            let figure = &limit.figure[prefix.len()..];
            let gates = !limit.stretch;
            let found = values(figures, figure);
            if found.is_empty() {
                return Verdict { name: limit.name.clone(), passed: false, gates, detail: format!("no {figure} was printed") };
            }
            let holds = |value: &f64| limit.min.map_or(true, |min| *value >= min) && limit.max.map_or(true, |max| *value <= max);
            let bounds = match (limit.min, limit.max) {
                (Some(min), Some(max)) => format!("{min} to {max}"),
                (Some(min), None) => format!(">= {min}"),
                (None, Some(max)) => format!("<= {max}"),
                (None, None) => unreachable!(),
            };
            Verdict { name: limit.name.clone(), passed: found.iter().all(holds), gates, detail: format!("{figure} = {} ({bounds})", shown(&found)) }
        })
        .collect())
}

/// An own expectation, `figure OP number` with OP one of < <= > >=.
pub fn expect(expression: &str, figures: &[(String, f64)], listed: &[String]) -> Result<Verdict, String> {
    let words: Vec<&str> = expression.split_whitespace().collect();
    let [figure, operator, bound] = words[..] else {
        return Err(format!("expectation '{expression}' is not 'figure op number'"));
    };
    let bound: f64 = bound.parse().map_err(|_| format!("expectation '{expression}' has no number"))?;
    let compare: fn(f64, f64) -> bool = match operator {
        "<" => |a, b| a < b,
        "<=" => |a, b| a <= b,
        ">" => |a, b| a > b,
        ">=" => |a, b| a >= b,
        _ => return Err(format!("expectation '{expression}' has no operator < <= > >=")),
    };
    let gates = !listed.iter().any(|entry| entry == expression);
    let found = values(figures, figure);
    if found.is_empty() {
        return Ok(Verdict { name: expression.to_string(), passed: false, gates: true, detail: format!("no {figure} was printed") });
    }
    Ok(Verdict {
        name: expression.to_string(),
        passed: found.iter().all(|value| compare(*value, bound)),
        gates,
        detail: format!("{figure} = {}{}", shown(&found), if gates { "" } else { ", a listed miss" }),
    })
}

/// Expectations listed as known misses: one a line, `#` starts a comment.
pub fn listed(text: &str) -> Vec<String> {
    text.lines()
        .map(|line| line.split('#').next().unwrap_or("").split_whitespace().collect::<Vec<_>>().join(" "))
        .filter(|line| !line.is_empty())
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS: &str = r#"
kind = "analog"
[[spec]]
name = "tfmsl_ladder"
figure = "tfmsl.ladder_error_pct"
max = 3
corners = ["tt"]
[[spec]]
name = "band"
figure = "tfmsl.centre_ghz"
min = 34
max = 42.0
[[spec]]
name = "other"
figure = "zin.ratio"
min = 1.2
[[spec]]
name = "wish"
figure = "tfmsl.wish_db"
max = -30
stretch = true
"#;

    fn figures(pairs: &[(&str, f64)]) -> Vec<(String, f64)> {
        pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    fn verdict(found: &[Verdict], name: &str) -> Verdict {
        found.iter().find(|one| one.name == name).unwrap().clone()
    }

    #[test]
    fn limit_is_held_at_its_edge() {
        let rows = limits(LIMITS, "test").unwrap();
        let pass = judge(&rows, "tfmsl", &figures(&[("ladder_error_pct", 2.999), ("centre_ghz", 38.0), ("wish_db", -40.0)])).unwrap();
        assert!(verdict(&pass, "tfmsl_ladder").passed);
        let fail = judge(&rows, "tfmsl", &figures(&[("ladder_error_pct", 3.001), ("centre_ghz", 38.0), ("wish_db", -40.0)])).unwrap();
        assert!(!verdict(&fail, "tfmsl_ladder").passed);
        assert_eq!(fail.len(), 3, "rows of other benches are left out");
    }

    #[test]
    fn both_bounds_of_a_band_hold() {
        let rows = limits(LIMITS, "test").unwrap();
        for (value, passed) in [(33.99, false), (34.0, true), (42.0, true), (42.01, false)] {
            let found = judge(&rows, "tfmsl", &figures(&[("ladder_error_pct", 1.0), ("centre_ghz", value)])).unwrap();
            assert_eq!(verdict(&found, "band").passed, passed, "{value}");
        }
    }

    #[test]
    fn stretch_row_does_not_gate() {
        let rows = limits(LIMITS, "test").unwrap();
        let found = judge(&rows, "tfmsl", &figures(&[("ladder_error_pct", 1.0), ("centre_ghz", 38.0), ("wish_db", -20.0)])).unwrap();
        let wish = verdict(&found, "wish");
        assert!(!wish.passed && !wish.gates);
    }

    #[test]
    fn missing_figure_fails() {
        let rows = limits(LIMITS, "test").unwrap();
        let found = judge(&rows, "tfmsl", &figures(&[("centre_ghz", 38.0)])).unwrap();
        let row = verdict(&found, "tfmsl_ladder");
        assert!(!row.passed && row.gates);
        assert!(judge(&rows, "noise", &[]).is_err());
    }

    #[test]
    fn garbled_limits_fail() {
        assert!(limits("[[spec]]\nname = \"x\"\nfigure = \"a.b\"\nmax = \"three\"\n", "test").is_err());
        assert!(limits("[[spec]]\nname = \"x\"\nfigure = \"a.b\"\n", "test").is_err());
        assert!(limits("[[spec]\n", "test").is_err());
        assert!(limits("kind = \"analog\"\n", "test").is_err());
    }

    #[test]
    fn expectation_edges_and_operators() {
        let found = figures(&[("ladder5_error_pct", 3.0)]);
        assert!(!expect("ladder5_error_pct > 3", &found, &[]).unwrap().passed);
        assert!(expect("ladder5_error_pct >= 3", &found, &[]).unwrap().passed);
        assert!(!expect("ladder5_error_pct < 3", &found, &[]).unwrap().passed);
        assert!(expect("ladder5_error_pct <= 3", &found, &[]).unwrap().passed);
        assert!(expect("ladder5_error_pct = 3", &found, &[]).is_err());
        assert!(expect("ladder5_error_pct > three", &found, &[]).is_err());
        assert!(expect("ladder5_error_pct >", &found, &[]).is_err());
    }

    #[test]
    fn listed_miss_does_not_gate_but_a_missing_figure_does() {
        let list = listed("# known\nladder5_error_pct  >   3   # review case\n\n");
        assert_eq!(list, vec!["ladder5_error_pct > 3".to_string()]);
        let miss = expect("ladder5_error_pct > 3", &figures(&[("ladder5_error_pct", 2.0)]), &list).unwrap();
        assert!(!miss.passed && !miss.gates);
        let absent = expect("ladder5_error_pct > 3", &[], &list).unwrap();
        assert!(!absent.passed && absent.gates);
    }

    #[test]
    fn every_printed_value_is_judged_in_either_order() {
        for found in [figures(&[("ladder_error_pct", 5.0), ("ladder_error_pct", 1.0)]), figures(&[("ladder_error_pct", 1.0), ("ladder_error_pct", 5.0)])] {
            assert!(!expect("ladder_error_pct < 3", &found, &[]).unwrap().passed);
            let rows = limits(LIMITS, "test").unwrap();
            assert!(!verdict(&judge(&rows, "tfmsl", &found).unwrap(), "tfmsl_ladder").passed);
        }
    }
}
