# Design failures

Each failure met while designing, with its cause and its fix. Figures name the run that showed them.

## Benches and flow
- **A block bench included itself.** A bench at `benches/blocks/dfe_sum.sp` included `../blocks/dfe_sum.sp`,
  which from that folder is the bench itself; signoff recursed until the file name was too long.
  Cause: the include path was written relative to `benches/`, not `benches/blocks/`. Fix: block benches
  include `../../blocks/NAME.sp`.
