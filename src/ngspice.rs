//! ngspice sessions, cache and worker pool

use std::collections::HashMap;
use std::fs;
use std::io::IsTerminal;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;

use anyhow::{bail, Context, Result};
use indicatif::{ProgressBar, ProgressStyle};
use sha2::{Digest, Sha256};

use crate::parse;

pub const DECK: &str = "deck.sp";
pub const LOG: &str = "ngspice.log";
pub const KEY: &str = "cache.key";
pub const INIT: &str = ".spiceinit";

/// The kit needs HSPICE compatibility for its model cards. The script marker lets a deck source the file again to change modes.
pub const SPICEINIT: &str = "*ng_script\nset ngbehavior=hsa\nset ng_nomodcheck\n";

#[derive(Debug, Clone)]
pub struct Job {
    pub name: String,
    pub folder: PathBuf,
    pub deck: String,
    pub outputs: Vec<String>,
}

#[derive(Debug, Clone)]
pub struct Outcome {
    pub name: String,
    pub folder: PathBuf,
    pub key: String,
    pub cached: bool,
    pub seconds: f64,
}

/// The version banner of the ngspice on PATH.
pub fn version() -> Result<String> {
    let output = Command::new("ngspice")
        .arg("-v")
        .stdin(Stdio::null())
        .output()
        .map_err(|error| anyhow::anyhow!("ngspice is not on PATH or cannot start: {}", error))?;
    let text = String::from_utf8_lossy(&output.stdout).to_string();
    let banner = text.lines().find(|line| line.contains("ngspice-")).map(str::trim).map(str::to_string);
    match banner {
        Some(line) => Ok(line.trim_start_matches('*').trim().to_string()),
        None => bail!("ngspice -v printed no version banner: {}", text.trim()),
    }
}

/// Hashes of included files, shared by every key of one process.
#[derive(Default)]
pub struct Hasher {
    known: Mutex<HashMap<(PathBuf, Option<String>), String>>,
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|byte| format!("{:02x}", byte)).collect()
}

/// An include or library reference on one line: path and, for `.lib`, the section.
fn reference(line: &str) -> Option<(String, Option<String>)> {
    let trimmed = line.trim_start();
    let lower = trimmed.to_ascii_lowercase();
    let (rest, is_lib) = if lower.starts_with(".include") {
        (&trimmed[".include".len()..], false)
    } else if lower.starts_with(".inc ") || lower.starts_with(".inc\t") || lower.starts_with(".inc\"") {
        (&trimmed[".inc".len()..], false)
    } else if lower.starts_with(".lib ") || lower.starts_with(".lib\t") || lower.starts_with(".lib\"") {
        (&trimmed[".lib".len()..], true)
    } else {
        return None;
    };
    let rest = rest.trim();
    let (path, after) = if let Some(stripped) = rest.strip_prefix('"') {
        let end = stripped.find('"')?;
        (stripped[..end].to_string(), stripped[end + 1..].trim())
    } else if let Some(stripped) = rest.strip_prefix('\'') {
        let end = stripped.find('\'')?;
        (stripped[..end].to_string(), stripped[end + 1..].trim())
    } else {
        let mut parts = rest.splitn(2, char::is_whitespace);
        let path = parts.next()?.to_string();
        (path, parts.next().unwrap_or("").trim())
    };
    if is_lib {
        // A bare `.lib name` opens a section inside a library file and names no file.
        if after.is_empty() {
            return None;
        }
        Some((path, Some(after.split_whitespace().next()?.to_ascii_lowercase())))
    } else {
        Some((path, None))
    }
}

/// The lines of one `.lib` section.
fn section<'a>(text: &'a str, name: &str, path: &Path) -> Result<Vec<&'a str>> {
    let mut inside = false;
    let mut lines = Vec::new();
    for line in text.lines() {
        let lower = line.trim().to_ascii_lowercase();
        let mut words = lower.split_whitespace();
        let first = words.next();
        let second = words.next();
        if !inside && first == Some(".lib") && second == Some(name) && words.next().is_none() {
            inside = true;
            continue;
        }
        if inside && first == Some(".endl") {
            return Ok(lines);
        }
        if inside {
            lines.push(line);
        }
    }
    bail!("library {} has no complete section {}", path.display(), name)
}

impl Hasher {
    /// SHA-256 of a file's content and of everything it includes, by content, not path.
    fn file(&self, path: &Path, part: Option<&str>, depth: usize) -> Result<String> {
        if depth > 32 {
            bail!("includes nest deeper than 32 levels at {}", path.display());
        }
        let canonical = path.canonicalize().with_context(|| format!("included file {} does not exist", path.display()))?;
        let memo = (canonical.clone(), part.map(str::to_string));
        if let Some(hash) = self.known.lock().unwrap().get(&memo) {
            return Ok(hash.clone());
        }
        let bytes = fs::read(&canonical).with_context(|| format!("cannot read included file {}", canonical.display()))?;
        let text = String::from_utf8_lossy(&bytes);
        let folder = canonical.parent().unwrap_or(Path::new("/")).to_path_buf();
        let lines: Vec<&str> = match part {
            Some(name) => section(&text, name, &canonical)?,
            None => text.lines().collect(),
        };
        let hash = self.text(&lines, &folder, depth + 1)?;
        self.known.lock().unwrap().insert(memo, hash.clone());
        Ok(hash)
    }

    /// Hash text lines with every include replaced by the hash of its content.
    fn text(&self, lines: &[&str], folder: &Path, depth: usize) -> Result<String> {
        let mut digest = Sha256::new();
        for line in lines {
            match reference(line) {
                Some((target, part)) => {
                    let path = if Path::new(&target).is_absolute() { PathBuf::from(&target) } else { folder.join(&target) };
                    let hash = self.file(&path, part.as_deref(), depth)?;
                    digest.update(format!("include {} {}\n", hash, part.unwrap_or_default()).as_bytes());
                }
                None => {
                    digest.update(line.as_bytes());
                    digest.update(b"\n");
                }
            }
        }
        Ok(hex(&digest.finalize()))
    }

    /// Cache key of a deck run in `folder`.
    pub fn key(&self, deck: &str, folder: &Path, version: &str) -> Result<String> {
        let lines: Vec<&str> = deck.lines().collect();
        let body = self.text(&lines, folder, 0)?;
        let mut digest = Sha256::new();
        digest.update(body.as_bytes());
        digest.update(SPICEINIT.as_bytes());
        digest.update(version.as_bytes());
        Ok(hex(&digest.finalize()))
    }
}

fn copy_files(from: &Path, to: &Path, names: &[String]) -> Result<()> {
    for name in names {
        fs::copy(from.join(name), to.join(name))
            .with_context(|| format!("cannot copy {} from {} to {}", name, from.display(), to.display()))?;
    }
    Ok(())
}

fn run_one(job: &Job, cache: &Path, hasher: &Hasher, version: &str) -> Result<Outcome> {
    let started = Instant::now();
    fs::create_dir_all(&job.folder).with_context(|| format!("cannot create run folder {}", job.folder.display()))?;
    let folder = job.folder.canonicalize()?;

    // Remove old results so a short run can never pass on stale files
    for name in job.outputs.iter().chain([LOG.to_string(), KEY.to_string()].iter()) {
        let path = folder.join(name);
        if path.exists() {
            fs::remove_file(&path).with_context(|| format!("cannot remove old result {}", path.display()))?;
        }
    }
    fs::write(folder.join(DECK), &job.deck)?;
    fs::write(folder.join(INIT), SPICEINIT)?;

    let key = hasher.key(&job.deck, &folder, version).with_context(|| format!("run {}", job.name))?;
    let mut kept: Vec<String> = job.outputs.clone();
    kept.push(LOG.to_string());
    let entry = cache.join(&key);

    // Reuse a finished run with the same key
    if entry.join(KEY).is_file() {
        copy_files(&entry, &folder, &kept)?;
        fs::write(folder.join(KEY), &key)?;
        return Ok(Outcome { name: job.name.clone(), folder, key, cached: true, seconds: started.elapsed().as_secs_f64() });
    }

    // Run ngspice with both streams in the log
    let log = fs::File::create(folder.join(LOG))?;
    let status = Command::new("ngspice")
        .arg("-b")
        .arg(DECK)
        .current_dir(&folder)
        .stdin(Stdio::null())
        .stdout(log.try_clone()?)
        .stderr(log)
        .status()
        .map_err(|error| anyhow::anyhow!("ngspice is not on PATH or cannot start: {}", error))?;
    if !status.success() {
        bail!("ngspice failed in {} with {}; see {}", folder.display(), status, folder.join(LOG).display());
    }
    parse::check_log(&folder.join(LOG)).with_context(|| format!("run {} in {}", job.name, folder.display()))?;
    for name in &job.outputs {
        if !folder.join(name).is_file() {
            bail!("run {} wrote no {} in {}; see {}", job.name, name, folder.display(), folder.join(LOG).display());
        }
    }
    fs::write(folder.join(KEY), &key)?;

    // Store in the cache through a private folder and a rename
    fs::create_dir_all(cache)?;
    let staging = cache.join(format!(".staging-{}-{}", std::process::id(), key));
    if staging.exists() {
        fs::remove_dir_all(&staging)?;
    }
    fs::create_dir_all(&staging)?;
    copy_files(&folder, &staging, &kept)?;
    fs::write(staging.join(DECK), &job.deck)?;
    fs::write(staging.join(KEY), &key)?;
    if entry.exists() {
        fs::remove_dir_all(&staging)?;
    } else {
        fs::rename(&staging, &entry).with_context(|| format!("cannot store cache entry {}", entry.display()))?;
    }
    Ok(Outcome { name: job.name.clone(), folder, key, cached: false, seconds: started.elapsed().as_secs_f64() })
}

/// Run every job on at most `workers` ngspice processes at a time.
pub fn run_all(jobs: &[Job], workers: usize, cache: &Path) -> Result<Vec<Result<Outcome>>> {
    let version = version()?;
    let hasher = Hasher::default();
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<Result<Outcome>>>> = Mutex::new((0..jobs.len()).map(|_| None).collect());
    let running: Mutex<Vec<String>> = Mutex::new(Vec::new());
    let terminal = std::io::stderr().is_terminal();

    let progress = ProgressBar::new(jobs.len() as u64);
    if terminal {
        progress.set_style(
            ProgressStyle::with_template("{elapsed_precise} [{bar:30}] {pos}/{len} ngspice sessions  {msg}")
                .expect("static template")
                .progress_chars("=> "),
        );
    } else {
        progress.set_draw_target(indicatif::ProgressDrawTarget::hidden());
    }

    let workers = workers.max(1).min(jobs.len().max(1));
    std::thread::scope(|scope| {
        for _ in 0..workers {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                if index >= jobs.len() {
                    break;
                }
                let job = &jobs[index];
                {
                    let mut list = running.lock().unwrap();
                    list.push(job.name.clone());
                    progress.set_message(format!("running {}", list.join(", ")));
                }
                if !terminal {
                    eprintln!("ngspice: start {} ({} of {})", job.name, index + 1, jobs.len());
                }
                let result = run_one(job, cache, &hasher, &version);
                let line = match &result {
                    Ok(outcome) if outcome.cached => format!("ngspice: {} reused from the cache", job.name),
                    Ok(outcome) => format!("ngspice: {} done in {:.0} s", job.name, outcome.seconds),
                    Err(error) => format!("ngspice: {} FAILED: {:#}", job.name, error),
                };
                {
                    let mut list = running.lock().unwrap();
                    list.retain(|name| name != &job.name);
                    progress.set_message(format!("running {}", list.join(", ")));
                }
                if terminal {
                    progress.println(line);
                } else {
                    eprintln!("{}", line);
                }
                progress.inc(1);
                results.lock().unwrap()[index] = Some(result);
            });
        }
    });
    progress.finish_and_clear();
    Ok(results.into_inner().unwrap().into_iter().map(|result| result.expect("every job ran")).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("efferent-ngspice-{}-{}", name, std::process::id()));
        if folder.exists() {
            fs::remove_dir_all(&folder).unwrap();
        }
        fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn reference_forms() {
        eprintln!("ngspice: include and library lines");
        assert_eq!(reference(".include \"/a b/c.sp\""), Some(("/a b/c.sp".into(), None)));
        assert_eq!(reference(".INCLUDE c.sp"), Some(("c.sp".into(), None)));
        assert_eq!(reference(".lib \"x.lib\" TT"), Some(("x.lib".into(), Some("tt".into()))));
        assert_eq!(reference(".lib tt"), None);
        assert_eq!(reference("* .include c.sp"), None);
    }

    #[test]
    fn key_follows_content_not_path() {
        eprintln!("ngspice: the cache key follows included content, not paths");
        let hasher = Hasher::default();
        let first = scratch("key-a");
        let second = scratch("key-b");
        fs::write(first.join("models.sp"), "* m\n.lib tt\n.include part.sp\n.endl\n.lib ss\n.param x=2\n.endl\n").unwrap();
        fs::write(first.join("part.sp"), ".param x=1\n").unwrap();
        fs::write(second.join("models.sp"), "* m\n.lib tt\n.include part.sp\n.endl\n.lib ss\n.param x=2\n.endl\n").unwrap();
        fs::write(second.join("part.sp"), ".param x=1\n").unwrap();
        let deck = |folder: &Path| format!("* t\n.lib \"{}\" tt\n.end\n", folder.join("models.sp").display());
        let key_first = hasher.key(&deck(&first), &first, "v1").unwrap();
        let key_second = hasher.key(&deck(&second), &second, "v1").unwrap();
        assert_eq!(key_first, key_second);

        // Another version, another deck line or another included byte changes it
        assert_ne!(key_first, hasher.key(&deck(&first), &first, "v2").unwrap());
        assert_ne!(key_first, hasher.key(&format!("{}* x\n", deck(&first)), &first, "v1").unwrap());
        fs::write(second.join("part.sp"), ".param x=3\n").unwrap();
        let fresh = Hasher::default();
        assert_ne!(key_first, fresh.key(&deck(&second), &second, "v1").unwrap());

        // A change in a section the deck does not load leaves the key alone
        fs::write(first.join("models.sp"), "* m\n.lib tt\n.include part.sp\n.endl\n.lib ss\n.param x=9\n.endl\n").unwrap();
        let fresh = Hasher::default();
        assert_eq!(key_first, fresh.key(&deck(&first), &first, "v1").unwrap());
    }

    #[test]
    fn missing_include_fails() {
        eprintln!("ngspice: a missing include fails the key");
        let folder = scratch("missing");
        let error = Hasher::default().key("* t\n.include nothere.sp\n", &folder, "v").unwrap_err();
        assert!(format!("{:#}", error).contains("nothere.sp"));
    }

    #[test]
    fn missing_section_fails() {
        eprintln!("ngspice: a missing library section fails the key");
        let folder = scratch("section");
        fs::write(folder.join("models.sp"), ".lib tt\n.endl\n").unwrap();
        let error = Hasher::default().key("* t\n.lib models.sp ff\n", &folder, "v").unwrap_err();
        assert!(format!("{:#}", error).contains("ff"));
    }

    #[test]
    fn cache_reuses_and_reruns() {
        eprintln!("ngspice: a second run of the same deck comes from the cache");
        let folder = scratch("cache");
        let cache = folder.join("cache");
        let deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nset wr_singlescale\nset wr_vecnames\nop\nwrdata out.txt v(b)\n.endc\n.end\n";
        let job = Job { name: "divider".into(), folder: folder.join("run"), deck: deck.into(), outputs: vec!["out.txt".into()] };
        let first = run_all(std::slice::from_ref(&job), 1, &cache).unwrap().remove(0).unwrap();
        assert!(!first.cached);
        let second = run_all(std::slice::from_ref(&job), 1, &cache).unwrap().remove(0).unwrap();
        assert!(second.cached);
        assert_eq!(first.key, second.key);
        assert!(folder.join("run/out.txt").is_file());

        // A deck that fails is an error and leaves nothing in the cache
        let broken = Job { name: "broken".into(), folder: folder.join("broken"), deck: "* broken\nv1 a 0 1\nr1 a 0 nonsense\n.control\nop\n.endc\n.end\n".into(), outputs: vec!["out.txt".into()] };
        let result = run_all(std::slice::from_ref(&broken), 1, &cache).unwrap().remove(0);
        assert!(result.is_err());
        let entries = fs::read_dir(&cache).unwrap().count();
        assert_eq!(entries, 1);
    }
}
